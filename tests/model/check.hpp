#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace checks {

inline int failures = 0, count = 0;

inline void check(bool condition, const std::string& what) {
    ++count;
    if (!condition) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::abs(value - expected) <= tolerance,
          what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected) + " within " + std::to_string(tolerance));
}

// The action must throw Error, and its message must hold the given text.
template <typename Error>
void throws(const std::function<void()>& action, const std::string& text, const std::string& what) {
    try {
        action();
        check(false, what + ": no error raised");
    } catch (const Error& error) {
        const std::string message = error.what();
        check(message.find(text) != std::string::npos, what + ": message '" + message + "' does not name " + text);
    }
}

inline int summary(const char* program) {
    std::printf("%s: %d checks, %d failed\n", program, count, failures);
    return failures == 0 ? 0 : 1;
}

} // namespace checks
