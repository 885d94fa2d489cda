# Test suite counts
#
# Reads one line a suite, its name and a tab before the last line that the
# suite printed, and prints the sum. Fails when a suite is missing, ended
# without its counts or ran no check. Lines starting with '#' are skipped.
BEGIN { FS = "\t" }

/^#/ { next }

{
  suite = $1
  last = $2
  lines++
  if (last !~ /^[0-9]+ passed, [0-9]+ failed(, [0-9]+ listed misses)?$/) {
    print suite " ended without its counts" (last == "" ? "" : ": " last)
    bad++
    next
  }
  split(last, word, " ")
  passed += word[1]
  failed += word[3]
  misses += word[5]
  if (word[1] + word[3] + word[5] == 0) {
    print suite " ran no checks"
    bad++
  }
}

END {
  if (lines != suites) {
    print "expected " suites " suites, found " lines + 0
    bad++
  }
  print passed + 0 " passed, " failed + 0 " failed, " misses + 0 " listed misses"
  exit bad ? 1 : 0
}
