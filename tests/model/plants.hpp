#pragma once

#include "model/plant.hpp"

#include <string>

// A plant whose figures give round answers: band b at code 512 runs at 1000 - 10 b MHz,
// and the fine curve rises 10 % over the codes in band 0, 20 % in band 16, 30 % in band 31.
std::string round_plant_text();
std::string replace_line(const std::string& text, const std::string& key, const std::string& line);
model::Plant round_plant();
