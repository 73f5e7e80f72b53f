// Unit test checks
#pragma once

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <stdlib.h>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

struct TestFailure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::vector<std::pair<std::string, std::function<void()>>>& registry()
{
    static std::vector<std::pair<std::string, std::function<void()>>> tests;
    return tests;
}

struct Registrar {
    Registrar(const char* name, std::function<void()> body) { registry().emplace_back(name, body); }
};

#define TEST(name)                                 \
    void name();                                   \
    Registrar registrar_##name(#name, name);       \
    void name()

#define CHECK(condition)                                                                  \
    do {                                                                                  \
        if (!(condition))                                                                 \
            throw TestFailure("line " + std::to_string(__LINE__) + ": " #condition);      \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                                       \
    do {                                                                                              \
        double actual_value = (actual);                                                               \
        double expected_value = (expected);                                                           \
        if (!(std::fabs(actual_value - expected_value) <= (tolerance))) {                             \
            std::ostringstream message;                                                               \
            message.precision(12);                                                                    \
            message << "line " << __LINE__ << ": " #actual " = " << actual_value << ", expected "     \
                    << expected_value << " within " << (tolerance);                                   \
            throw TestFailure(message.str());                                                         \
        }                                                                                             \
    } while (0)

#define CHECK_THROWS(expression, type)                                                               \
    do {                                                                                             \
        bool thrown = false;                                                                         \
        try {                                                                                        \
            (void)(expression);                                                                      \
        } catch (const type&) {                                                                      \
            thrown = true;                                                                           \
        }                                                                                            \
        if (!thrown)                                                                                 \
            throw TestFailure("line " + std::to_string(__LINE__) + ": no " #type " from " #expression); \
    } while (0)

// Run every registered test in a temporary folder of its own, then remove the folder
int run_tests(const std::string& name, std::string& folder)
{
    std::string pattern = "/tmp/" + name + ".XXXXXX";
    if (!mkdtemp(pattern.data())) {
        std::cerr << "cannot make a temporary folder\n";
        return 1;
    }
    folder = pattern;

    int passed = 0;
    int failed = 0;
    for (const auto& [test, body] : registry()) {
        std::cout << "test " << test << std::endl;
        try {
            body();
            std::cout << "pass " << test << std::endl;
            ++passed;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << test << ": " << error.what() << std::endl;
            ++failed;
        }
    }

    std::string remove = "rm -rf '" + folder + "'";
    if (std::system(remove.c_str()) != 0)
        std::cerr << "cannot remove " << folder << "\n";
    std::cout << passed << " passed, " << failed << " failed" << std::endl;
    return failed == 0 ? 0 : 1;
}

}  // namespace
