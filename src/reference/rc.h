#pragma once

#include <map>
#include <string>
#include <vector>

namespace xtalk::reference {

// Node names in lines are lower case, start with m_ and never clash with the
// deck's own nodes. Ground is node 0.
struct RcNetwork {
    std::vector<std::string> lines;                                  // SPICE R and C elements, ohm and farad
    std::map<std::string, std::string> driver_node;                  // net -> node at the driver pin
    std::map<std::string, std::string> receiver_node;                // net -> node at the receiver pin
    std::map<std::string, double> ground;                            // net -> total ground cap, F
    std::map<std::string, std::map<std::string, double>> coupling;  // net -> other net -> cap, F
    std::map<std::string, double> resistance;                        // net -> total resistance, ohm
};

}  // namespace xtalk::reference
