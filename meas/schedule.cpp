#include "schedule.hpp"

#include "error.hpp"
#include "text.hpp"

#include <fstream>

namespace meas {

namespace {

std::string strip_comment(const std::string& line)
{
    return line.substr(0, line.find('#'));
}

ScheduleRow parse_row(const std::vector<std::string>& fields, const std::string& context)
{
    if (fields.size() < 3)
        throw MeasureError(context + "expected 't_start t_stop label...', found " +
                           std::to_string(fields.size()) + " fields");

    const auto start = parse_number(fields[0]);
    const auto stop = parse_number(fields[1]);
    if (!start || !stop)
        throw MeasureError(context + "window times '" + fields[0] + " " + fields[1] +
                           "' are not numbers");
    if (*stop <= *start)
        throw MeasureError(context + "window ends before it starts");

    return ScheduleRow{0, Window{*start, *stop},
                       std::vector<std::string>(fields.begin() + 2, fields.end())};
}

}

std::vector<ScheduleRow> read_schedule(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open schedule");

    std::vector<ScheduleRow> rows;
    std::string line;
    size_t line_number = 0;

    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(strip_comment(line));
        if (fields.empty())
            continue;

        const std::string context = path + " line " + std::to_string(line_number) + ": ";
        ScheduleRow row = parse_row(fields, context);
        row.line = line_number;
        rows.push_back(row);
    }
    if (file.bad())
        throw MeasureError(path + ": read error");

    if (rows.empty())
        throw MeasureError(path + ": schedule holds no rows");
    return rows;
}

}
