#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace checks {

inline int failures = 0, total = 0;

inline void check(bool condition, const std::string& what) {
    ++total;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance, what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

template <typename Error>
void throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const Error&) {
        check(true, what);
    }
}

inline int summary() {
    std::printf("%d checks, %d failed\n", total, failures);
    return failures == 0 ? 0 : 1;
}

} // namespace checks
