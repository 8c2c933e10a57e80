#include "schedule.hpp"

#include "error.hpp"
#include "text.hpp"


namespace meas {

namespace {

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
    std::vector<ScheduleRow> rows;
    read_rows(path, "schedule", [&](const std::vector<std::string>& fields, size_t line,
                                     const std::string& context) {
        ScheduleRow row = parse_row(fields, context);
        row.line = line;
        rows.push_back(row);
    });

    if (rows.empty())
        throw MeasureError(path + ": schedule holds no rows");
    return rows;
}

}
