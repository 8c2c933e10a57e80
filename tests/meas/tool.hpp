#pragma once

#include <map>
#include <string>
#include <vector>

namespace tool {

struct Result {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    std::vector<std::string> lines;          // output lines without '='
};

Result run(const std::vector<std::string>& arguments);
std::string read_file(const std::string& path);

}
