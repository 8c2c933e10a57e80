#pragma once

#include <iosfwd>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace meas {

struct Invocation {
    std::string command;
    std::vector<std::string> operands;
    std::map<std::string, std::string> options;

    const std::string& operand(size_t index) const { return operands.at(index); }
    std::optional<std::string> text(const std::string& option) const;
    std::optional<double> number(const std::string& option) const;
};

struct Command {
    std::string name;
    std::vector<std::string> operands;
    std::vector<std::pair<std::string, std::string>> options;    // option, value name
    void (*run)(const Invocation&, std::ostream&);
    std::vector<std::string> required = {};                      // options that must be given
};

const std::vector<Command>& command_table();

std::string usage();
Invocation parse_invocation(const std::vector<std::string>& words);
int run_command_line(const std::vector<std::string>& words, std::ostream& out, std::ostream& err);

}
