#include "text.hpp"

#include "error.hpp"

#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>

namespace meas {

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    size_t position = 0;

    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        const size_t start = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position > start)
            fields.push_back(line.substr(start, position - start));
    }
    return fields;
}

std::string join_words(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::optional<double> parse_number(const std::string& word)
{
    if (word.empty() || std::isspace(static_cast<unsigned char>(word.front())))
        return std::nullopt;

    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::optional<long> parse_integer(const std::string& word)
{
    long value = 0;
    const char* begin = word.data();
    const char* end = begin + word.size();
    const auto [stop, status] = std::from_chars(begin, end, value);
    if (word.empty() || status != std::errc() || stop != end)
        return std::nullopt;
    return value;
}

std::string fixed(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string time_text(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g s", seconds);
    return text;
}

// ROW FILES
size_t read_rows(const std::string& path, const std::string& what, const RowReader& row)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open " + what);

    std::string line;
    size_t line_number = 0;
    size_t rows = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line.substr(0, line.find('#')));
        if (fields.empty())
            continue;
        row(fields, line_number, path + " line " + std::to_string(line_number) + ": ");
        ++rows;
    }
    if (file.bad())
        throw MeasureError(path + ": read error");
    return rows;
}

}
