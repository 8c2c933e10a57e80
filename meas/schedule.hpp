#pragma once

#include "edges.hpp"

#include <string>
#include <vector>

namespace meas {

struct ScheduleRow {
    size_t line;
    Window window;
    std::vector<std::string> labels;
};

std::vector<ScheduleRow> read_schedule(const std::string& path);

}
