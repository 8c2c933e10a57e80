#include "check.hpp"

#include "model/error.hpp"

#include <cmath>
#include <exception>
#include <iostream>
#include <sstream>
#include <vector>

namespace check {

namespace {

struct Test {
    const char* name;
    void (*body)();
};

std::vector<Test>& tests()
{
    static std::vector<Test> list;
    return list;
}

struct Failure {
    std::string message;
};

std::string arguments[3];

}

int register_test(const char* name, void (*body)())
{
    tests().push_back(Test{name, body});
    return 0;
}

void fail(const char* file, int line, const std::string& message)
{
    std::ostringstream text;
    text << file << ":" << line << ": " << message;
    throw Failure{text.str()};
}

void near(const char* file, int line, const char* expression, double actual, double expected,
          double tolerance)
{
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream text;
        text << expression << " is " << actual << ", expected " << expected << " +/- " << tolerance;
        fail(file, line, text.str());
    }
}

const std::string& tool_path() { return arguments[0]; }
const std::string& cases_dir() { return arguments[1]; }
const std::string& scratch_dir() { return arguments[2]; }

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: model_tests BG_MODEL CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    for (int index = 0; index < 3; ++index)
        check::arguments[index] = argv[index + 1];

    int failed = 0;
    for (const auto& test : check::tests()) {
        try {
            test.body();
        } catch (const check::Failure& failure) {
            std::cout << "FAIL " << test.name << ": " << failure.message << "\n";
            ++failed;
            continue;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << test.name << ": unexpected exception: " << error.what() << "\n";
            ++failed;
            continue;
        }
        std::cout << "ok   " << test.name << "\n";
    }
    std::cout << check::tests().size() - static_cast<size_t>(failed) << " of "
              << check::tests().size() << " model tests passed\n";
    return failed == 0 ? 0 : 1;
}
