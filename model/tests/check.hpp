// Minimal test harness: each CHECK counts, and the summary line is the plain "N passed, N failed".
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void record(bool ok, const char* expression, const char* file, int line) {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s:%d: %s\n", file, line, expression);
    }
}

inline bool throws(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

inline int summary(const char* suite) {
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(expression) check::record((expression), #expression, __FILE__, __LINE__)
#define CHECK_NEAR(value, expected, tolerance) \
    check::record(std::fabs((value) - (expected)) <= (tolerance), #value " near " #expected, __FILE__, __LINE__)
