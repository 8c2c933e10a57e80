#pragma once

#include "plant.hpp"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace model {

// Command-line options of a scenario, "--name value"
class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::vector<std::string>& known);

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name, long fallback) const;
    std::string text(const std::string& name, const std::string& fallback) const;

private:
    std::map<std::string, std::string> values_;
};

std::vector<std::string> scenario_names();
std::vector<std::string> scenario_options(const std::string& scenario);

// Runs one scenario and prints its figures as "name = number" lines. Throws ModelError
// when the scenario cannot run or a case fails.
void run_scenario(const Plant& plant, const std::string& scenario, const Options& options,
                  std::ostream& out);

}
