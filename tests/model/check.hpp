#pragma once

#include <string>

namespace check {

int register_test(const char* name, void (*body)());
void fail(const char* file, int line, const std::string& message);
void near(const char* file, int line, const char* expression, double actual, double expected,
          double tolerance);

// command line of the test binary
const std::string& tool_path();
const std::string& cases_dir();
const std::string& scratch_dir();

}

#define TEST_CASE(name)                                                                       \
    static void name();                                                                       \
    [[maybe_unused]] static const int name##_registered = check::register_test(#name, name); \
    static void name()

#define CHECK(condition)                                              \
    do {                                                              \
        if (!(condition))                                             \
            check::fail(__FILE__, __LINE__, "CHECK(" #condition ")"); \
    } while (false)

#define CHECK_NEAR(actual, expected, tolerance) \
    check::near(__FILE__, __LINE__, #actual, (actual), (expected), (tolerance))

#define CHECK_THROWS(expression)                                                  \
    do {                                                                          \
        bool thrown = false;                                                      \
        try {                                                                     \
            (void)(expression);                                                   \
        } catch (const model::ModelError&) {                                      \
            thrown = true;                                                        \
        }                                                                         \
        if (!thrown)                                                              \
            check::fail(__FILE__, __LINE__, "no ModelError from " #expression); \
    } while (false)
