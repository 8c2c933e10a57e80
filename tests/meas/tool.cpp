#include "tool.hpp"

#include "check.hpp"
#include "synth.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

namespace tool {

namespace {

std::string quote(const std::string& word)
{
    std::string quoted = "'";
    for (const char letter : word)
        quoted += letter == '\'' ? std::string("'\\''") : std::string(1, letter);
    return quoted + "'";
}

void split_output(Result& result)
{
    std::istringstream stream(result.out);
    std::string line;
    while (std::getline(stream, line)) {
        const size_t equals = line.find(" = ");
        if (equals == std::string::npos) {
            result.lines.push_back(line);
            continue;
        }
        result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
}

}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

Result run(const std::vector<std::string>& arguments)
{
    const std::string out_path = synth::scratch_file("tool_stdout.txt");
    const std::string err_path = synth::scratch_file("tool_stderr.txt");

    std::string command = quote(check::tool_path());
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    command += " >" + quote(out_path) + " 2>" + quote(err_path);

    const int status = std::system(command.c_str());
    Result result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = read_file(out_path);
    result.err = read_file(err_path);
    split_output(result);
    return result;
}

}
