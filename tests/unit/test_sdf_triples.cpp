#include <gtest/gtest.h>

#include <cmath>

#include "xtalk/sdf_triples.h"

using namespace xtalk;
using crosstalk::Direction;
using crosstalk::WorkerResult;

namespace {

// quiet wire delay and the worst points' wire delays, each edge its own
double quiet_wire(double base) { return 11e-12 + 0.02 * base; }
double worst_wire(double base, bool opposite) { return (opposite ? 13e-12 : 7e-12) + 0.01 * base; }

// A worker result whose figures differ from those of the other three: quiet
// stage and driver delays, and at 60 ps a least (same) or greatest (opposite)
// stage delay with its own driver delay, at 300 ps other values.
WorkerResult result(spice::Edge edge, Direction direction, double base) {
    WorkerResult result;
    result.edge = edge;
    result.direction = direction;
    // clock at 1 ns, quiet driver crossing base later
    result.quiet = {1e-9, 1e-9 + base - 10e-12, 1e-9 + base, 1e-9 + base + 10e-12, 1e-9 + base,
                    1e-9 + base + quiet_wire(base), 1e-9 + base + quiet_wire(base)};
    bool opposite = direction == Direction::opposite;
    for (double slew : {0.06e-9, 0.3e-9}) {
        crosstalk::Series series;
        series.slew = slew;
        series.grid = {-0.2e-9, 0.0, 0.2e-9};
        double shift = slew > 0.1e-9 ? 1e-12 : 0.0;
        double worst = opposite ? base + 140e-12 + shift : base - 120e-12 - shift;
        series.samples = {{-0.2e-9, base + 5e-12 + shift, base - 3e-12},
                          {0.0, worst, worst - worst_wire(base, opposite)},
                          {0.2e-9, base + 9e-12 + shift, base - 2e-12}};
        result.series.push_back(series);
    }
    return result;
}

std::vector<WorkerResult> four() {
    return {result(spice::Edge::rise, Direction::same, 380e-12),
            result(spice::Edge::rise, Direction::opposite, 380e-12),
            result(spice::Edge::fall, Direction::same, 420e-12),
            result(spice::Edge::fall, Direction::opposite, 420e-12)};
}

layout::Case one_net(const std::string& driver, const std::string& output) {
    layout::Case layout_case;
    layout_case.name = "par_met1_s2_l400_a1";
    layout_case.nets = {{"V", false, {driver, output}, {"sdfxbp_1", "D"}}, {"VGND", true, {}, {}}};
    return layout_case;
}

}  // namespace

TEST(SdfTriples, MembersAndEdgesComeFromTheirTables) {
    views::SdfNet net = crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", four(), 0.06e-9);
    EXPECT_EQ(net.driver_instance, "drv_V");
    EXPECT_EQ(net.driver_cell, "sky130_fd_sc_hd__dfrtp_4");
    EXPECT_EQ(net.launch_pin, "CLK");
    EXPECT_TRUE(net.launch_posedge);
    EXPECT_EQ(net.output_pin, "Q");
    EXPECT_EQ(net.receiver_instance, "rcv_V");
    EXPECT_EQ(net.receiver_pin, "D");

    // rise: min from the same direction's least, typ quiet, max from the opposite's greatest
    EXPECT_NEAR(net.iopath.rise.min, 380e-12 - 120e-12 - worst_wire(380e-12, false), 1e-18);
    EXPECT_NEAR(net.interconnect.rise.min, worst_wire(380e-12, false), 1e-18);
    EXPECT_NEAR(net.iopath.rise.typ, 380e-12, 1e-18);
    EXPECT_NEAR(net.interconnect.rise.typ, quiet_wire(380e-12), 1e-18);
    EXPECT_NEAR(net.iopath.rise.max, 380e-12 + 140e-12 - worst_wire(380e-12, true), 1e-18);
    EXPECT_NEAR(net.interconnect.rise.max, worst_wire(380e-12, true), 1e-18);
    // fall from the fall results
    EXPECT_NEAR(net.iopath.fall.min, 420e-12 - 120e-12 - worst_wire(420e-12, false), 1e-18);
    EXPECT_NEAR(net.interconnect.fall.min, worst_wire(420e-12, false), 1e-18);
    EXPECT_NEAR(net.iopath.fall.typ, 420e-12, 1e-18);
    EXPECT_NEAR(net.interconnect.fall.typ, quiet_wire(420e-12), 1e-18);
    EXPECT_NEAR(net.iopath.fall.max, 420e-12 + 140e-12 - worst_wire(420e-12, true), 1e-18);
    EXPECT_NEAR(net.interconnect.fall.max, worst_wire(420e-12, true), 1e-18);

    // the 300 ps tables give other values, so the slew is the one asked for
    views::SdfNet slow = crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", four(), 0.3e-9);
    EXPECT_NEAR(slow.iopath.rise.min + slow.interconnect.rise.min, 380e-12 - 121e-12, 1e-18);
    EXPECT_THROW(crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", four(), 0.1e-9), std::invalid_argument);
}

TEST(SdfTriples, ResultsInAnyOrder) {
    auto results = four();
    std::reverse(results.begin(), results.end());
    views::SdfNet net = crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", results, 0.06e-9);
    EXPECT_NEAR(net.iopath.rise.typ, 380e-12, 1e-18);
    EXPECT_NEAR(net.iopath.fall.typ, 420e-12, 1e-18);
}

TEST(SdfTriples, LaunchArcOfEachKindOfCell) {
    views::SdfNet latch = crosstalk::sdf_net(one_net("dlxtp_1", "Q"), "V", four(), 0.06e-9);
    EXPECT_EQ(latch.launch_pin, "GATE");
    EXPECT_TRUE(latch.launch_posedge);
    views::SdfNet gate = crosstalk::sdf_net(one_net("dlclkp_1", "GCLK"), "V", four(), 0.06e-9);
    EXPECT_EQ(gate.launch_pin, "CLK");
    EXPECT_FALSE(gate.launch_posedge);
    EXPECT_EQ(gate.output_pin, "GCLK");
    EXPECT_THROW(crosstalk::sdf_net(one_net("nokit_1", "Q"), "V", four(), 0.06e-9), std::exception);
    EXPECT_THROW(crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "A1", four(), 0.06e-9), std::runtime_error);
}

TEST(SdfTriples, GarbledResultsFail) {
    auto results = four();
    EXPECT_THROW(crosstalk::edge_triples(results[1], results[0], 0.06e-9), std::runtime_error);
    EXPECT_THROW(crosstalk::edge_triples(results[0], results[3], 0.06e-9), std::runtime_error);

    auto missing = four();
    missing.pop_back();
    EXPECT_THROW(crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", missing, 0.06e-9), std::runtime_error);
    auto doubled = four();
    doubled.push_back(doubled.front());
    EXPECT_THROW(crosstalk::sdf_net(one_net("dfrtp_4", "Q"), "V", doubled, 0.06e-9), std::runtime_error);

    // typ is the same direction's quiet run, whatever the opposite deck's says
    auto apart = four();
    apart[1].quiet.receiver_last += 5e-12;
    EXPECT_NEAR(crosstalk::edge_triples(apart[0], apart[1], 0.06e-9).stage().typ, 380e-12 + quiet_wire(380e-12), 1e-18);
    apart = four();
    apart[0].quiet.receiver_last += 5e-12;
    EXPECT_NEAR(crosstalk::edge_triples(apart[0], apart[1], 0.06e-9).stage().typ, 385e-12 + quiet_wire(380e-12), 1e-18);

    // a worst point without its driver delay
    auto undriven = four();
    undriven[0].series[0].samples[1].driver = std::nan("");
    EXPECT_ANY_THROW(crosstalk::edge_triples(undriven[0], undriven[1], 0.06e-9));
}

TEST(SdfTriples, LeftOutNetsFromThePendingList) {
    std::vector<project::PendingRow> rows = {{"miss:noise:par_met1_s1_l100_a1/A1", "glitch 950 mV", 1},
                                             {"miss:views:par_met1_s2_l400_a1/V", "delay_fit ratio 1.3", 2},
                                             {"miss:capacitance:par_met3_s4_l100_a1", "total +12.4%", 3},
                                             {"unbuilt:views:verilog_specify", "not built", 4}};
    auto nets = crosstalk::left_out_nets(rows);
    ASSERT_EQ(nets.size(), 2u);
    EXPECT_EQ(nets.at("par_met1_s1_l100_a1/A1").key, "miss:noise:par_met1_s1_l100_a1/A1");
    EXPECT_EQ(nets.at("par_met1_s2_l400_a1/V").line, 2);

    rows.push_back({"miss:views:par_met1_s1_l100_a1/A1", "again", 5});
    EXPECT_THROW(crosstalk::left_out_nets(rows), std::runtime_error);
    EXPECT_THROW(crosstalk::left_out_nets({{"miss:views:par_met1_s2_l400_a1", "no net", 1}}), std::runtime_error);
    EXPECT_THROW(crosstalk::left_out_nets({{"miss:views:/V", "no case", 1}}), std::runtime_error);
}
