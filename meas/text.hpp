#pragma once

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

}
