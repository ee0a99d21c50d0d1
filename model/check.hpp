#pragma once

#include <cstdio>
#include <exception>
#include <functional>
#include <string>

// counters and checks shared by the model's test programs
namespace coqtile::test {

inline int passed = 0, failed = 0;

inline void check(const std::string& name, bool ok, const std::string& detail = "") {
  if (ok) {
    ++passed;
  } else {
    ++failed;
    std::printf("# FAIL %s %s\n", name.c_str(), detail.c_str());
  }
}

inline void throws(const std::string& name, const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception&) {
    check(name, true);
    return;
  }
  check(name, false, "(no error raised)");
}

inline int summary() {
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}

}  // namespace coqtile::test
