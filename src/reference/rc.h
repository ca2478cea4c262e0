#pragma once

#include <map>
#include <string>
#include <vector>

namespace xtalk::reference {

struct RcNetwork {
    std::vector<std::string> lines;          // SPICE R and C elements, every value in ohm or farad
    std::map<std::string, std::string> driver_node;    // net -> SPICE node where the driver pin attaches
    std::map<std::string, std::string> receiver_node;  // net -> SPICE node where the receiver pin attaches
    std::map<std::string, double> ground;    // net -> total ground cap, F
    std::map<std::string, std::map<std::string, double>> coupling;  // net -> other net -> cap, F
    std::map<std::string, double> resistance;  // net -> total resistance, ohm
};

}  // namespace xtalk::reference
