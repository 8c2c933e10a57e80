#include "cli.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <exception>
#include <ostream>

namespace meas {

namespace {

const Command& find_command(const std::string& name)
{
    const auto& table = command_table();
    const auto found = std::find_if(table.begin(), table.end(),
                                    [&](const Command& command) { return command.name == name; });
    if (found == table.end())
        throw UsageError("unknown command '" + name + "'");
    return *found;
}

bool accepts(const Command& command, const std::string& option)
{
    return std::any_of(command.options.begin(), command.options.end(),
                       [&](const auto& entry) { return entry.first == option; });
}

bool required(const Command& command, const std::string& option)
{
    return std::find(command.required.begin(), command.required.end(), option) !=
           command.required.end();
}

std::string synopsis(const Command& command)
{
    std::string line = command.name;
    for (const std::string& operand : command.operands)
        line += " " + operand;
    for (const auto& [option, value] : command.options)
        line += required(command, option) ? " " + option + " " + value
                                          : " [" + option + " " + value + "]";
    return line;
}

}

std::optional<std::string> Invocation::text(const std::string& option) const
{
    const auto found = options.find(option);
    if (found == options.end())
        return std::nullopt;
    return found->second;
}

std::optional<double> Invocation::number(const std::string& option) const
{
    const auto word = text(option);
    if (!word)
        return std::nullopt;

    const auto value = parse_number(*word);
    if (!value)
        throw UsageError(option + ": '" + *word + "' is not a number");
    return value;
}

std::string usage()
{
    std::string text = "usage: bg_measure COMMAND ARGUMENTS\n";
    for (const Command& command : command_table())
        text += "  bg_measure " + synopsis(command) + "\n";
    text += "Times are in seconds and levels in volts, except where an option names its unit.\n";
    return text;
}

Invocation parse_invocation(const std::vector<std::string>& words)
{
    if (words.empty())
        throw UsageError("no command given");

    const Command& command = find_command(words.front());
    Invocation call;
    call.command = command.name;

    for (size_t index = 1; index < words.size(); ++index) {
        const std::string& word = words[index];
        if (word.rfind("--", 0) != 0) {
            call.operands.push_back(word);
            continue;
        }

        if (!accepts(command, word))
            throw UsageError(command.name + " takes no option " + word);
        if (index + 1 == words.size())
            throw UsageError(word + " needs a value");
        if (!call.options.emplace(word, words[index + 1]).second)
            throw UsageError(word + " is given twice");
        ++index;
    }

    if (call.operands.size() != command.operands.size())
        throw UsageError(command.name + " takes " + std::to_string(command.operands.size()) +
                         " operands, found " + std::to_string(call.operands.size()) +
                         " (bg_measure " + synopsis(command) + ")");

    for (const std::string& option : command.required)
        if (!call.options.count(option))
            throw UsageError(command.name + " needs " + option + " (bg_measure " +
                             synopsis(command) + ")");
    return call;
}

int run_command_line(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    if (!words.empty() && (words.front() == "help" || words.front() == "--help")) {
        out << usage();
        return 0;
    }

    try {
        const Invocation call = parse_invocation(words);
        find_command(call.command).run(call, out);
        out.flush();
        return 0;
    } catch (const UsageError& error) {
        err << "bg_measure: " << error.what() << "\n" << usage();
        return 2;
    } catch (const MeasureError& error) {
        out.flush();
        err << "bg_measure " << words.front() << ": error: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        out.flush();
        err << "bg_measure: internal error: " << error.what() << "\n";
        return 1;
    }
}

}
