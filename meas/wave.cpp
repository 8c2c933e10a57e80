#include "wave.hpp"

#include "error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace meas {

namespace {

constexpr size_t minimum_points = 2;

std::string where(const std::string& path, size_t line_number)
{
    return path + " line " + std::to_string(line_number) + ": ";
}

std::vector<std::string> read_header(std::istream& file, const std::string& path)
{
    std::string line;
    if (!std::getline(file, line))
        throw MeasureError(path + ": empty file");

    const std::vector<std::string> header = split_fields(line);
    if (header.size() < 2)
        throw MeasureError(where(path, 1) + "header names fewer than two vectors");
    if (parse_number(header.front()))
        throw MeasureError(where(path, 1) + "first line holds numbers, not vector names "
                           "(write the file with 'set wr_vecnames')");
    return header;
}

size_t column_of(const std::vector<std::string>& header, const std::string& name,
                 const std::string& path)
{
    const auto found = std::find(header.begin() + 1, header.end(), name);
    if (found == header.end())
        throw MeasureError(path + ": unknown signal '" + name + "' (the header holds: " +
                           join_words(header) + ")");
    if (std::find(found + 1, header.end(), name) != header.end())
        throw MeasureError(path + ": signal '" + name + "' appears twice in the header");
    return static_cast<size_t>(found - header.begin());
}

std::string word_at(const char* position)
{
    const char* end = position;
    while (*end && !std::isspace(static_cast<unsigned char>(*end)))
        ++end;
    return std::string(position, end);
}

const char* skip_plus(const char* position)
{
    const bool plus = position[0] == '+' &&
                      (std::isdigit(static_cast<unsigned char>(position[1])) || position[1] == '.');
    return plus ? position + 1 : position;
}

// Fields are parsed in place because a DCO sweep can run to millions of rows.
void parse_row(const std::string& line, std::vector<double>& fields, const std::string& path,
               size_t line_number)
{
    const auto context = [&] { return where(path, line_number); };

    const char* position = line.c_str();
    size_t count = 0;

    while (true) {
        while (std::isspace(static_cast<unsigned char>(*position)))
            ++position;
        if (!*position)
            break;
        if (count == fields.size())
            throw MeasureError(context() + "more fields than the " + std::to_string(fields.size()) +
                               " vectors of the header");

        const char* field_end = position;
        while (*field_end && !std::isspace(static_cast<unsigned char>(*field_end)))
            ++field_end;

        double value = 0;
        const char* start = skip_plus(position);
        const auto [end, status] = std::from_chars(start, field_end, value);
        const bool out_of_range = status == std::errc::result_out_of_range;
        if (end != field_end || (status != std::errc() && !out_of_range))
            throw MeasureError(context() + "field " + std::to_string(count + 1) + " '" +
                               word_at(position) + "' is not a number");

        // from_chars leaves the value alone out of range, strtod gives 0 or infinity
        if (out_of_range)
            value = std::strtod(start, nullptr);
        if (!std::isfinite(value))
            throw MeasureError(context() + "field " + std::to_string(count + 1) + " '" +
                               word_at(position) + "' is not finite");

        fields[count++] = value;
        position = field_end;
    }

    if (count != fields.size())
        throw MeasureError(context() + std::to_string(count) + " fields, the header names " +
                           std::to_string(fields.size()));
}

}

Signal Wave::signal(const std::string& name) const
{
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw MeasureError(path + ": signal '" + name + "' was not loaded");
    return Signal{name, time, columns[static_cast<size_t>(found - names.begin())]};
}

Wave read_wave(const std::string& path, const std::vector<std::string>& signals)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open wave file");

    const std::vector<std::string> header = read_header(file, path);
    std::vector<size_t> wanted;
    for (const std::string& name : signals)
        wanted.push_back(column_of(header, name, path));

    Wave wave;
    wave.path = path;
    wave.names = signals;
    wave.columns.resize(signals.size());

    // ROWS
    std::vector<double> fields(header.size());
    std::string line;
    size_t line_number = 1;

    while (std::getline(file, line)) {
        ++line_number;
        parse_row(line, fields, path, line_number);

        if (!wave.time.empty() && fields[0] < wave.time.back())
            throw MeasureError(where(path, line_number) + "time goes backwards");

        wave.time.push_back(fields[0]);
        for (size_t index = 0; index < wanted.size(); ++index)
            wave.columns[index].push_back(fields[wanted[index]]);
    }
    if (file.bad())
        throw MeasureError(path + ": read error");

    if (wave.time.size() < minimum_points)
        throw MeasureError(path + ": too few points (" + std::to_string(wave.time.size()) +
                           ", at least " + std::to_string(minimum_points) + " needed)");
    return wave;
}

}
