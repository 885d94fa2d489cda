// Testbench exit status

#include <cstdio>
#include <cstdlib>

extern "C" void bench_exit(int code) {
  std::fflush(stdout);
  std::exit(code);
}
