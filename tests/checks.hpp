// Checks and the runner of the unit tests
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace checks {

struct Failure {
    std::string message;
};

inline void check(bool condition, const std::string& message)
{
    if (!condition)
        throw Failure{message};
}

inline void check_near(double actual, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(actual - expected) <= tolerance)) {
        char text[200];
        std::snprintf(text, sizeof text, "%s is %.12g, expected %.12g within %.3g", what.c_str(), actual, expected,
                      tolerance);
        throw Failure{text};
    }
}

// The body must throw ExpectedError, with the fragment in its message
template <typename ExpectedError>
void check_throws(const std::function<void()>& body, const std::string& fragment, const std::string& what)
{
    try {
        body();
    } catch (const ExpectedError& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos,
              what + ": message '" + message + "' lacks '" + fragment + "'");
        return;
    }
    throw Failure{what + ": no error"};
}

using Test = std::pair<const char*, void (*)()>;

// Runs every test, prints PASS or FAIL a line and the count, and returns the exit status
inline int run(const std::vector<Test>& tests)
{
    int failed = 0;
    for (const auto& [name, body] : tests) {
        std::string problem;
        try {
            body();
        } catch (const Failure& failure) {
            problem = failure.message;
        } catch (const std::exception& error) {
            problem = std::string("unexpected error: ") + error.what();
        }
        if (problem.empty()) {
            std::printf("PASS %s\n", name);
        } else {
            std::printf("FAIL %s: %s\n", name, problem.c_str());
            ++failed;
        }
    }
    std::printf("%zu tests, %d failed\n", tests.size(), failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace checks
