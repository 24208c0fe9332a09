// ----------------------------------------------------------------------------
// check.h   small test harness for the model's tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "error.h"

namespace testing {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

struct Failure {
    std::string message;
};

inline std::string show(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

inline void near(double got, double want, double tolerance, const std::string& what) {
    if (!(std::fabs(got - want) <= tolerance))
        throw Failure{what + ": got " + show(got) + ", want " + show(want) + " within " + show(tolerance)};
}

inline void truth(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

// the call must raise a model error
inline void raises(const std::function<void()>& call, const std::string& what) {
    try {
        call();
    } catch (const ModelError&) {
        return;
    }
    throw Failure{what + ": no error raised"};
}

inline int run_all() {
    int failed = 0;
    for (const Case& test : cases()) {
        try {
            test.body();
            std::cout << "ok    " << test.name << '\n';
        } catch (const Failure& failure) {
            std::cout << "FAIL  " << test.name << ": " << failure.message << '\n';
            ++failed;
        } catch (const std::exception& error) {
            std::cout << "FAIL  " << test.name << ": unexpected " << error.what() << '\n';
            ++failed;
        }
    }
    std::cout << (failed ? "FAILED " : "passed ") << cases().size() - failed << " of " << cases().size() << '\n';
    return failed ? 1 : 0;
}

}  // namespace testing

#define TEST_JOIN2(a, b) a##b
#define TEST_JOIN(a, b) TEST_JOIN2(a, b)
#define TEST(name) \
    static void name(); \
    static testing::Register TEST_JOIN(register_, name)(#name, name); \
    static void name()

#define TEST_MAIN \
    int main() { return testing::run_all(); }
