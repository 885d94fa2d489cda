// Test checks
#pragma once

#include <stdlib.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace checks {

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& name, const std::string& detail = "")
{
    ++(ok ? passed : failed);
    std::cout << (ok ? "pass  " : "FAIL  ") << name << (ok || detail.empty() ? "" : ": " + detail) << "\n";
}

inline bool near(double value, double expected, double relative)
{
    return std::abs(value - expected) <= relative * std::abs(expected);
}

inline std::string show(double value, double expected)
{
    std::ostringstream out;
    out.precision(10);
    out << "got " << value << ", expected " << expected;
    return out.str();
}

// Relative tolerance
inline void check_near(double value, double expected, double relative, const std::string& name)
{
    check(near(value, expected, relative), name, show(value, expected));
}

// Absolute tolerance
inline void check_within(double value, double expected, double tolerance, const std::string& name)
{
    check(std::abs(value - expected) <= tolerance, name, show(value, expected));
}

// Any error, or one whose message holds the given words
inline void check_throws(const std::function<void()>& action, const std::string& words, const std::string& name)
{
    try {
        action();
    } catch (const std::exception& error) {
        const std::string message = error.what();
        check(message.find(words) != std::string::npos, name, "message: " + message);
        return;
    }
    check(false, name, "no exception");
}

inline void check_throws(const std::function<void()>& action, const std::string& name)
{
    check_throws(action, "", name);
}

// Fresh temporary folder, or exit 2
inline std::filesystem::path temporary_folder(const std::string& stem)
{
    std::string pattern = (std::filesystem::temp_directory_path() / (stem + "_XXXXXX")).string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "cannot make a temporary folder\n";
        std::exit(2);
    }
    return pattern;
}

// Run each group to its end, remove the folder and give the counts; a run
// without checks fails
inline int run_groups(const std::vector<std::function<void()>>& groups, const std::filesystem::path& folder)
{
    for (const auto& group : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            check(false, "group ran to its end", error.what());
        }
    }
    std::filesystem::remove_all(folder);
    if (passed + failed == 0)
        std::cout << "no checks ran\n";
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}

}  // namespace checks
