#include "error.hpp"
#include "plant.hpp"
#include "scenarios.hpp"

#include <iostream>
#include <string>
#include <vector>

namespace {

void usage(std::ostream& out)
{
    out << "usage: bg_model PLANT SCENARIO [--option value ...]\n";
    for (const std::string& name : model::scenario_names()) {
        out << "  " << name;
        for (const std::string& option : model::scenario_options(name))
            out << " [--" << option << " V]";
        out << "\n";
    }
}

}

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.size() < 2) {
        usage(std::cerr);
        return 2;
    }

    try {
        const model::Plant plant = model::read_plant(arguments[0]);
        const std::string& scenario = arguments[1];
        const model::Options options(
            std::vector<std::string>(arguments.begin() + 2, arguments.end()),
            model::scenario_options(scenario));
        model::run_scenario(plant, scenario, options, std::cout);
    } catch (const model::ModelError& error) {
        std::cout.flush();
        std::cerr << "bg_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
