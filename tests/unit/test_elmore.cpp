#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "layout/case.h"
#include "quasi3d/extract.h"
#include "spice/deck.h"
#include "spice/session.h"

using namespace xtalk;

namespace {

std::string number(double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

double crossing(const spice::Waveform& wave, double level) {
    for (std::size_t k = 1; k < wave.time.size(); ++k)
        if (wave.value[k - 1] < level && wave.value[k] >= level)
            return wave.time[k - 1] + (level - wave.value[k - 1]) / (wave.value[k] - wave.value[k - 1]) *
                                          (wave.time[k] - wave.time[k - 1]);
    throw std::runtime_error("no crossing");
}

}  // namespace

// The second opinion on delay: a driver resistance into our own SPEF ladder of
// the CI crosstalk net, with the coupling caps taken to ground, simulated in
// ngspice and set against ln(2) times its Elmore delay.
TEST(Elmore, OurLadderAgainstNgspice) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    stack::Stack stack = stack::read_stack(stack::kit_paths(root, "sky130A"));
    layout::Case layout_case = layout::read_case(std::string(XTALK_SOURCE_DIR) + "/tests/cases/par_met1_s2_l400_a1.case");
    quasi3d::SectionCache cache;
    quasi3d::Extraction extraction = quasi3d::extract(layout_case, stack, cache);
    views::SpefDesign design = quasi3d::assemble_spef(layout_case, stack, extraction);

    const views::SpefNet* victim = nullptr;
    for (const auto& net : design.nets)
        if (net.name == "V") victim = &net;
    ASSERT_NE(victim, nullptr);
    const std::string source = "drv_V:Q";
    const std::string sink = "rcv_V:D";
    const double driver = 1000.0;
    const double vdd = 1.8;

    // node capacitance in F, coupling taken to ground; SPEF units are pF and ohm
    std::map<std::string, double> capacitance;
    for (const auto& cap : victim->caps) capacitance[cap.node] += cap.value * 1e-12;
    std::map<std::string, std::vector<std::pair<std::string, double>>> edges;
    for (const auto& resistor : victim->resistors) {
        edges[resistor.from].push_back({resistor.to, resistor.value});
        edges[resistor.to].push_back({resistor.from, resistor.value});
    }

    // path resistance from the source; on a chain every node's shared path with the sink is its own path
    std::map<std::string, double> path = {{source, 0.0}};
    std::vector<std::string> stack_nodes = {source};
    while (!stack_nodes.empty()) {
        std::string node = stack_nodes.back();
        stack_nodes.pop_back();
        for (const auto& [next, value] : edges[node])
            if (!path.count(next)) {
                path[next] = path[node] + value;
                stack_nodes.push_back(next);
            }
    }
    ASSERT_TRUE(path.count(sink));
    double elmore = 0.0, total = 0.0;
    for (const auto& [node, value] : capacitance) {
        ASSERT_TRUE(path.count(node)) << node;
        elmore += value * (driver + path.at(node));
        total += value;
    }

    std::vector<std::string> deck = {"elmore check of our ladder",
                                     "vin src 0 pwl(0 0 10p 0 10.01p " + number(vdd) + ")",
                                     "rdriver src " + spice::spice_node(source) + " " + number(driver)};
    int index = 0;
    for (const auto& resistor : victim->resistors)
        deck.push_back("r" + std::to_string(++index) + " " + spice::spice_node(resistor.from) + " " +
                       spice::spice_node(resistor.to) + " " + number(resistor.value));
    for (const auto& [node, value] : capacitance)
        deck.push_back("c" + std::to_string(++index) + " " + spice::spice_node(node) + " 0 " + number(value));
    deck.push_back(".tran 0.1p 400p 0 0.1p");
    deck.push_back(".end");

    spice::Session session;
    session.load(deck);
    session.run(400e-12);
    double delay = crossing(session.vector("v(" + spice::spice_node(sink) + ")"), 0.5 * vdd) -
                   crossing(session.vector("v(src)"), 0.5 * vdd);
    double predicted = std::log(2.0) * elmore;
    std::cout << "ladder " << path.at(sink) << " ohm, " << total * 1e15 << " fF; ngspice " << delay * 1e12
              << " ps against ln(2) x Elmore " << predicted * 1e12 << " ps\n";
    EXPECT_NEAR(delay / predicted, 1.0, 0.15);
}
