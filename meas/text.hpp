#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace meas {

std::vector<std::string> split_fields(const std::string& line);
std::string join_words(const std::vector<std::string>& words);

std::optional<double> parse_number(const std::string& word);
std::optional<long> parse_integer(const std::string& word);

std::string fixed(double value, int decimals = 6);
std::string time_text(double seconds);

// Calls row for every line of a text file that holds fields after '#' comments are cut,
// with the file and line as a context for its messages. Returns the number of such lines.
using RowReader = std::function<void(const std::vector<std::string>& fields, size_t line,
                                     const std::string& context)>;
size_t read_rows(const std::string& path, const std::string& what, const RowReader& row);

}
