#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <vector>

namespace check {

namespace {

struct TestEntry {
    const char* name;
    void (*body)();
};

std::vector<TestEntry>& registry()
{
    static std::vector<TestEntry> tests;
    return tests;
}

std::vector<std::string> failures;
std::string tool;
std::string cases;
std::string scratch;

bool run_one(const TestEntry& test)
{
    failures.clear();
    try {
        test.body();
    } catch (const std::exception& error) {
        failures.push_back(std::string("exception: ") + error.what());
    }

    for (const std::string& failure : failures)
        std::cout << "FAIL " << test.name << ": " << failure << "\n";
    return failures.empty();
}

}

int register_test(const char* name, void (*body)())
{
    registry().push_back(TestEntry{name, body});
    return static_cast<int>(registry().size());
}

void fail(const char* file, int line, const std::string& message)
{
    failures.push_back(std::string(file) + ":" + std::to_string(line) + ": " + message);
}

void near(const char* file, int line, const char* expression, double actual, double expected,
          double tolerance)
{
    if (std::fabs(actual - expected) <= tolerance)
        return;

    std::ostringstream message;
    message.precision(12);
    message << expression << " = " << actual << ", expected " << expected << " within "
            << tolerance;
    fail(file, line, message.str());
}

const std::string& tool_path() { return tool; }
const std::string& cases_dir() { return cases; }
const std::string& scratch_dir() { return scratch; }

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: meas_tests BG_MEASURE CASES_DIR SCRATCH_DIR\n";
        std::cout << "0 passed, 1 failed\n";
        return 2;
    }
    check::tool = argv[1];
    check::cases = argv[2];
    check::scratch = argv[3];
    std::filesystem::create_directories(check::scratch);

    size_t passed = 0;
    size_t failed = 0;
    for (const auto& test : check::registry())
        (check::run_one(test) ? passed : failed)++;

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
