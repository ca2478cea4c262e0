#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "extracted_cells.h"
#include "child_process.h"
#include "reference/deck.h"
#include "reference/stimulus.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "views/opensta.h"
#include "xtalk/measure.h"

using namespace xtalk;
using reference::Edge;
using reference::Launch;
namespace fs = std::filesystem;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;
constexpr double kClockSlew = 100e-12;
constexpr double kMaxStep = 5e-12;
constexpr double kAfterLaunch = 3e-9;
const Launch kLaunches[] = {Launch::rise, Launch::fall, Launch::held_low, Launch::held_high};

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

fs::path scratch() {
    static const fs::path folder = [] {
        fs::path path = fs::temp_directory_path() / ("xtalk_reference_deck_" + std::to_string(getpid()));
        fs::create_directories(path);
        return path;
    }();
    return folder;
}

std::string write_file(const std::string& name, const std::string& text) {
    const fs::path path = scratch() / name;
    std::ofstream output(path);
    output << text;
    if (!output) throw std::runtime_error("cannot write " + path.string());
    return path.string();
}

const stack::LibertyHeader& liberty() {
    static const stack::LibertyHeader header = stack::read_liberty_header(views::kit_liberty());
    return header;
}

double middle(Edge edge) { return crosstalk::liberty_levels(liberty(), edge).middle; }

std::string kit_header() {
    return write_file("tt.spice", ".lib " + pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice tt\n" +
                                      ".temp 25\n.param vdd=1.8\n");
}

// The six cells with the kit's ports, each port a megohm to ground, so a deck loads in an instant.
const std::map<std::string, std::string> kStubPorts = {
    {"dfrtp_4", "CLK D RESET_B VGND VNB VPB VPWR Q"},   {"sdfxbp_1", "CLK D SCD SCE VGND VNB VPB VPWR Q Q_N"},
    {"edfxtp_1", "CLK D DE VGND VNB VPB VPWR Q"},       {"dlxtp_1", "D GATE VGND VNB VPB VPWR Q"},
    {"dlclkp_1", "CLK GATE VGND VNB VPB VPWR GCLK"},    {"sdlclkp_4", "CLK GATE SCE VGND VNB VPB VPWR GCLK"},
};

std::string stub_netlist(const std::string& name, const std::string& without = "") {
    std::string text = "* stub cells\n";
    for (const auto& [cell, ports] : kStubPorts) {
        if (cell == without) continue;
        text += ".subckt sky130_fd_sc_hd__" + cell + " " + ports + "\n";
        std::istringstream words(ports);
        std::string port;
        int count = 0;
        while (words >> port)
            if (port != "VGND") text += "r" + std::to_string(++count) + " " + port + " VGND 1meg\n";
        text += ".ends\n";
    }
    return write_file(name, text);
}

std::string stub_header() { return write_file("stub_header.spice", ".temp 25\n.param vdd=1.8\n"); }

layout::Net signal_net(const std::string& name, layout::Pin driver, layout::Pin receiver) {
    layout::Net net;
    net.name = name;
    net.driver = driver;
    net.receiver = receiver;
    return net;
}

// V with aggressor A1 and, when given, a held net A2, plus a VGND shield
layout::Case small_case(const std::string& driver, layout::Pin victim_receiver, layout::Pin aggressor_receiver,
                        std::optional<layout::Pin> held_receiver = std::nullopt) {
    layout::Case result;
    result.name = "small_" + driver;
    result.family = "parallel";
    result.nets.push_back(signal_net("V", {driver, driver == "dlclkp_1" || driver == "sdlclkp_4" ? "GCLK" : "Q"},
                                     victim_receiver));
    result.nets.push_back(signal_net("A1", {"dfrtp_4", "Q"}, aggressor_receiver));
    if (held_receiver) result.nets.push_back(signal_net("A2", {"dlxtp_1", "Q"}, *held_receiver));
    layout::Net shield;
    shield.name = "VGND";
    shield.supply = true;
    result.nets.push_back(shield);
    return result;
}

// Each net is two 60 ohm pieces with 5, 10 and 5 fF to ground; V and A1
// couple 8 fF at their middle nodes, V and A2 3 fF at their far ends.
constexpr double kPiece = 60.0;
constexpr double kEndCap = 5e-15;
constexpr double kMiddleCap = 10e-15;
constexpr double kCoupling = 8e-15;
constexpr double kHeldCoupling = 3e-15;

reference::RcNetwork small_rc(bool held) {
    reference::RcNetwork rc;
    std::vector<std::string> nets = {"v", "a1"};
    if (held) nets.push_back("a2");
    int count = 0;
    for (const auto& net : nets) {
        const std::string node = "m_" + net + "_";
        rc.lines.push_back("r" + std::to_string(++count) + " " + node + "0 " + node + "1 " + std::to_string(kPiece));
        rc.lines.push_back("r" + std::to_string(++count) + " " + node + "1 " + node + "2 " + std::to_string(kPiece));
        rc.lines.push_back("c" + std::to_string(++count) + " " + node + "0 0 5f");
        rc.lines.push_back("c" + std::to_string(++count) + " " + node + "1 0 10f");
        rc.lines.push_back("c" + std::to_string(++count) + " " + node + "2 0 5f");
        const std::string name = net == "v" ? "V" : net == "a1" ? "A1" : "A2";
        rc.driver_node[name] = node + "0";
        rc.receiver_node[name] = node + "2";
        rc.ground[name] = 2 * kEndCap + kMiddleCap;
        rc.resistance[name] = 2 * kPiece;
    }
    rc.lines.push_back("c" + std::to_string(++count) + " m_v_1 m_a1_1 8f");
    rc.coupling["V"]["A1"] = rc.coupling["A1"]["V"] = kCoupling;
    if (held) {
        rc.lines.push_back("c" + std::to_string(++count) + " m_v_2 m_a2_2 3f");
        rc.coupling["V"]["A2"] = rc.coupling["A2"]["V"] = kHeldCoupling;
    }
    return rc;
}

reference::DeckInputs deck_inputs(const layout::Case& layout_case, bool held, const std::string& header,
                                  const std::string& netlist) {
    reference::DeckInputs inputs;
    inputs.template_path = kSource + "/decks/reference.sp";
    inputs.header = header;
    inputs.netlist = netlist;
    inputs.layout_case = layout_case;
    inputs.rc = small_rc(held);
    inputs.victim = "V";
    inputs.aggressor = "A1";
    inputs.launch = Launch::rise;
    inputs.clock_slew = kClockSlew;
    inputs.liberty = liberty();
    inputs.max_step = kMaxStep;
    inputs.stop = reference::launch_time(kClockSlew, liberty()) + kAfterLaunch;
    return inputs;
}

crosstalk::Waveform wave(const spice::Session& session, const std::string& name) {
    const spice::Waveform read = session.vector(name);
    return {read.time, read.value};
}

double value_at(const crosstalk::Waveform& wave, double time) {
    auto after = std::lower_bound(wave.time.begin(), wave.time.end(), time);
    if (after == wave.time.begin() || after == wave.time.end()) throw std::runtime_error("time outside the waveform");
    const std::size_t index = after - wave.time.begin();
    const double fraction = (time - wave.time[index - 1]) / (wave.time[index] - wave.time[index - 1]);
    return wave.value[index - 1] + fraction * (wave.value[index] - wave.value[index - 1]);
}

void run(spice::Session& session, const std::vector<std::string>& alters, double stop) {
    session.destroy_plots();
    for (const auto& command : alters) session.command(command);
    session.run(stop);
}

std::vector<std::string> quiet_alters(const std::string& cell, Launch launch, double stop) {
    std::vector<std::string> alters = reference::stimulus_alters(cell, launch, kClockSlew, liberty());
    alters.push_back(reference::park_alter(reference::Rail::low, stop));
    return alters;
}

struct Quiet {
    double stage = 0.0;   // clock 50% to the receiver's 50%, s
    double driver = 0.0;  // clock 50% to the driver pin's 50%, s
};

// Clock 50% of the launch edge, the first crossing after the start of its ramp.
double launch_crossing(const crosstalk::Waveform& clock, Edge clock_edge, double launch) {
    const double ramp = reference::full_ramp(kClockSlew, clock_edge, liberty());
    const auto crossing = crosstalk::first_crossing(clock, middle(clock_edge), clock_edge, launch - ramp);
    if (!crossing) throw std::runtime_error("the clock has no launch edge");
    return *crossing;
}

Quiet quiet_delays(const crosstalk::Waveform& clock, Edge clock_edge, double launch, const crosstalk::Waveform& driver,
                   const crosstalk::Waveform& receiver, Edge edge) {
    const double start = launch_crossing(clock, clock_edge, launch);
    const auto at_driver = crosstalk::first_crossing(driver, middle(edge), edge, start);
    const auto at_receiver = crosstalk::first_crossing(receiver, middle(edge), edge, start);
    if (!at_driver || !at_receiver) throw std::runtime_error("the victim does not cross 50% after the launch");
    return {*at_receiver - start, *at_driver - start};
}

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

// One deck per cell, loaded rising; the falling and held runs come by alter.
void check_cell(const std::string& cell, layout::Pin victim_receiver, layout::Pin aggressor_receiver,
                std::optional<layout::Pin> held_receiver = std::nullopt) {
    const auto begin = std::chrono::steady_clock::now();
    const layout::Case layout_case = small_case(cell, victim_receiver, aggressor_receiver, held_receiver);
    const reference::DeckInputs inputs = deck_inputs(layout_case, held_receiver.has_value(), kit_header(), extracted_cells());
    const reference::Deck deck = reference::reference_deck(inputs);
    const double vdd = liberty().voltage;
    ASSERT_EQ(vdd, 1.8);

    spice::Session session;
    session.load(deck.lines);
    const double loaded = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();

    const Edge clock_edge = Edge::rise;
    for (Launch launch : {Launch::rise, Launch::fall}) {
        run(session, quiet_alters(cell, launch, inputs.stop), inputs.stop);
        const crosstalk::Waveform clock = wave(session, deck.clock);
        const crosstalk::Waveform driver = wave(session, deck.victim_driver);
        const crosstalk::Waveform receiver = wave(session, deck.victim_receiver);
        const Edge edge = launch == Launch::rise ? Edge::rise : Edge::fall;
        const bool gate = reference::driver_cell(cell).kind == reference::DriverKind::clock_gate;
        const Edge launch_edge = gate ? edge : clock_edge;

        // settled at the rail before the launch, then one crossing before the stop
        const double before = edge == Edge::rise ? 0.0 : vdd;
        EXPECT_LT(std::abs(value_at(driver, deck.launch) - before), 0.1 * vdd) << cell << " " << reference::launch_name(launch);
        const auto first = crosstalk::first_crossing(driver, middle(edge), edge, deck.launch);
        const auto last = crosstalk::last_crossing(driver, middle(edge), edge, deck.launch);
        ASSERT_TRUE(first.has_value()) << cell << " " << reference::launch_name(launch);
        EXPECT_EQ(first, last) << cell << " " << reference::launch_name(launch);
        EXPECT_FALSE(crosstalk::first_crossing(driver, middle(opposite(edge)), opposite(edge), deck.launch).has_value())
            << cell << " " << reference::launch_name(launch);
        EXPECT_LT(*first, inputs.stop);
        EXPECT_LT(std::abs(driver.value.back() - (vdd - before)), 0.1 * vdd);

        const Quiet quiet = quiet_delays(clock, launch_edge, deck.launch, driver, receiver, edge);
        std::printf("figure %s quiet %s: stage %.2f ps, driver %.2f ps\n", cell.c_str(),
                    reference::launch_name(launch).c_str(), 1e12 * quiet.stage, 1e12 * quiet.driver);
    }

    for (Launch launch : {Launch::held_low, Launch::held_high}) {
        run(session, quiet_alters(cell, launch, inputs.stop), inputs.stop);
        const double rail = launch == Launch::held_low ? 0.0 : vdd;
        const double from = deck.launch - reference::full_ramp(kClockSlew, clock_edge, liberty()) / 2;
        const double at_driver = crosstalk::peak_excursion(wave(session, deck.victim_driver), rail, from);
        const double at_receiver = crosstalk::peak_excursion(wave(session, deck.victim_receiver), rail, from);
        EXPECT_LT(at_driver, 0.1 * vdd) << cell << " " << reference::launch_name(launch);
        EXPECT_LT(at_receiver, 0.1 * vdd) << cell << " " << reference::launch_name(launch);
        std::printf("figure %s %s: largest excursion from the rail %.2f mV at the driver, %.2f mV at the receiver\n",
                    cell.c_str(), reference::launch_name(launch).c_str(), 1e3 * at_driver, 1e3 * at_receiver);
    }
    const double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    std::printf("figure %s: load %.1f s, load and four runs %.1f s\n", cell.c_str(), loaded, total);
}

std::string failure_of(const reference::DeckInputs& inputs) {
    try {
        reference::reference_deck(inputs);
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<double> crossings_of(const reference::Points& points, double level, bool rising) {
    std::vector<double> result;
    for (std::size_t index = 1; index < points.size(); ++index) {
        const auto [t0, v0] = points[index - 1];
        const auto [t1, v1] = points[index];
        if (rising ? (v0 < level && v1 >= level) : (v0 >= level && v1 < level))
            result.push_back(t0 + (level - v0) / (v1 - v0) * (t1 - t0));
    }
    return result;
}

double level_at(const reference::Points& points, double time) {
    for (std::size_t index = 1; index < points.size(); ++index) {
        const auto [t0, v0] = points[index - 1];
        const auto [t1, v1] = points[index];
        if (time <= t1) return time <= t0 ? v0 : v0 + (time - t0) / (t1 - t0) * (v1 - v0);
    }
    return points.back().second;
}


}  // namespace

// Every cell launches at the same time, the launch edge is the clock's last
// edge, and data moves only where the cell's latch is closed to it.
TEST(ReferenceStimulus, OneLaunchTimeAndDataAwayFromTheClock) {
    const double launch = reference::launch_time(kClockSlew, liberty());
    const double rise = reference::full_ramp(kClockSlew, Edge::rise, liberty());
    EXPECT_NEAR(rise * (liberty().slew_upper_rise - liberty().slew_lower_rise) / 100, kClockSlew, 1e-18);
    for (const std::string cell : {"dfrtp_4", "sdfxbp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"}) {
        const reference::DriverCell& driver = reference::driver_cell(cell);
        for (Launch launch_kind : kLaunches) {
            const reference::Stimulus source = reference::stimulus(cell, launch_kind, kClockSlew, liberty());
            const std::string name = cell + " " + reference::launch_name(launch_kind);
            EXPECT_EQ(source.launch, launch) << name;
            for (const auto* points : {&source.clock, &source.data, &source.reset})
                for (std::size_t index = 1; index < points->size(); ++index)
                    EXPECT_GT((*points)[index].first, (*points)[index - 1].first) << name;

            const auto rising = crossings_of(source.clock, 0.5, true);
            const auto falling = crossings_of(source.clock, 0.5, false);
            const bool gate = driver.kind == reference::DriverKind::clock_gate;
            std::optional<double> launch_edge;
            if (!gate || launch_kind == Launch::rise || launch_kind == Launch::held_low) launch_edge = rising.back();
            if (gate && launch_kind == Launch::fall) launch_edge = falling.back();
            if (launch_edge) {
                EXPECT_NEAR(*launch_edge, launch, 1e-18) << name;
            } else {
                EXPECT_EQ(source.clock.back().second, 1.0) << name;
                EXPECT_LT(rising.back(), launch - 1e-9) << name;
            }
            EXPECT_GE(rising.size(), 3u) << name;
            EXPECT_EQ(driver.reset_pin.empty(), source.reset.empty()) << name;
            if (!source.reset.empty()) EXPECT_LT(crossings_of(source.reset, 0.5, true).at(0), rising.front() - 0.2e-9);

            // D of a flop at each rising edge, of the latch while GATE is high, GATE of a clock gate while CLK is high
            std::vector<double> data_events = crossings_of(source.data, 0.5, true);
            for (double time : crossings_of(source.data, 0.5, false)) data_events.push_back(time);
            for (double time : data_events) {
                const double clock_level = level_at(source.clock, time);
                if (driver.kind == reference::DriverKind::flop) {
                    EXPECT_EQ(clock_level, 1.0) << name << " data at " << time;
                    for (double edge : rising) EXPECT_GT(std::abs(time - edge), 0.2e-9) << name;
                } else {
                    EXPECT_EQ(clock_level, 0.0) << name << " data at " << time;
                }
            }

            // data before the launch against the launched value
            const double data = level_at(source.data, launch);
            if (driver.kind != reference::DriverKind::clock_gate) {
                const double launched = launch_kind == Launch::rise || launch_kind == Launch::held_high ? 1.0 : 0.0;
                EXPECT_EQ(data, launched) << name;
            } else {
                EXPECT_EQ(data, launch_kind == Launch::held_low ? 0.0 : 1.0) << name;
            }
        }
    }
    EXPECT_THROW(reference::stimulus("nokit_1", Launch::rise, kClockSlew, liberty()), std::runtime_error);
    EXPECT_THROW(reference::stimulus("dfrtp_4", Launch::rise, 0.0, liberty()), std::runtime_error);
    EXPECT_THROW(reference::receiver_ties("nokit_1", "D"), std::runtime_error);
    EXPECT_THROW(reference::receiver_ties("dfrtp_4", "Q"), std::runtime_error);
    stack::LibertyHeader reversed = liberty();
    std::swap(reversed.slew_lower_rise, reversed.slew_upper_rise);
    EXPECT_THROW(reference::full_ramp(kClockSlew, Edge::rise, reversed), std::runtime_error);
}

TEST(ReferenceDeck, TitleSourcesAndNothingUnfilled) {
    const layout::Case layout_case = small_case("dfrtp_4", {"sdfxbp_1", "D"}, {"dlxtp_1", "GATE"}, {{"edfxtp_1", "CLK"}});
    const reference::DeckInputs inputs = deck_inputs(layout_case, true, stub_header(), stub_netlist("stub.spice"));
    const reference::Deck deck = reference::reference_deck(inputs);
    ASSERT_FALSE(deck.lines.empty());
    EXPECT_EQ(deck.lines.front(), "xtalk reference deck small_dfrtp_4: victim V from dfrtp_4, aggressor A1");
    std::string text;
    for (const auto& line : deck.lines) text += line + "\n";
    EXPECT_FALSE(mentions(text, "{{"));
    EXPECT_FALSE(mentions(text, "}}"));
    EXPECT_FALSE(mentions(text, ".model"));
    EXPECT_FALSE(mentions(text, ".lib"));
    EXPECT_TRUE(mentions(text, "\n.include " + inputs.header + "\n"));
    EXPECT_TRUE(mentions(text, "\n.include " + inputs.netlist + "\n"));
    EXPECT_TRUE(mentions(text, "\nvvpwr vpwr 0 {vdd}\n"));
    EXPECT_TRUE(mentions(text, "\nxdrv_v clock data reset_b 0 0 vpwr vpwr m_v_0 sky130_fd_sc_hd__dfrtp_4\n"));
    EXPECT_TRUE(mentions(text, "\nxrcv_v vpwr m_v_2 0 0 0 0 vpwr vpwr open_v_q open_v_q_n sky130_fd_sc_hd__sdfxbp_1\n"));
    EXPECT_TRUE(mentions(text, "\nxrcv_a1 0 m_a1_2 0 0 vpwr vpwr open_a1_q sky130_fd_sc_hd__dlxtp_1\n"));
    EXPECT_TRUE(mentions(text, "\nxrcv_a2 m_a2_2 0 vpwr 0 0 vpwr vpwr open_a2_q sky130_fd_sc_hd__edfxtp_1\n"));
    EXPECT_TRUE(mentions(text, "\nvheld_a2 m_a2_0 0 0\n"));
    EXPECT_TRUE(mentions(text, "\neaggressor m_a1_0 0 aggressor_unit 0 {vdd}\n"));
    EXPECT_TRUE(mentions(text, "\n.save v(clock) v(m_v_0) v(m_v_2) v(m_a1_0)\n"));
    char tran[80];
    std::snprintf(tran, sizeof tran, "\n.tran 5e-12 %.15g 0 5e-12\n", inputs.stop);
    EXPECT_TRUE(mentions(text, tran));
    EXPECT_EQ(deck.lines.back(), ".end");
    for (const auto& line : inputs.rc.lines) EXPECT_TRUE(mentions(text, "\n" + line + "\n")) << line;
}

// The ramp that the alter sets is measured at the aggressor's near end.
TEST(ReferenceDeck, AggressorAlterGivesTheRequestedRamp) {
    const layout::Case layout_case = small_case("dfrtp_4", {"sdfxbp_1", "D"}, {"dlxtp_1", "GATE"});
    const reference::DeckInputs inputs = deck_inputs(layout_case, false, stub_header(), stub_netlist("stub.spice"));
    const reference::Deck deck = reference::reference_deck(inputs);
    const double vdd = liberty().voltage;
    spice::Session session;
    session.load(deck.lines);

    for (Edge direction : {Edge::rise, Edge::fall}) {
        for (double slew : {60e-12, 300e-12, 1000e-12}) {
            const reference::AggressorEdge edge{deck.launch + 0.123e-9, slew, direction};
            run(session, {reference::aggressor_alter(edge, liberty())}, inputs.stop);
            const crosstalk::Waveform near = wave(session, deck.aggressor_near);
            const crosstalk::Levels levels = crosstalk::liberty_levels(liberty(), direction);
            const double measured = crosstalk::slew(near, levels.low, levels.high, direction);
            const auto middle = crosstalk::first_crossing(near, levels.middle, direction);
            ASSERT_TRUE(middle.has_value());
            EXPECT_NEAR(measured, slew, 0.01 * slew);
            EXPECT_NEAR(*middle, edge.time, 1e-12);
            EXPECT_EQ(crosstalk::first_crossing(near, levels.middle, opposite(direction)), std::nullopt);
            std::printf("figure aggressor %s %.0f ps: 20-80%% %.4f ps, 50%% %.4f ps from the request\n",
                        direction == Edge::rise ? "rise" : "fall", 1e12 * slew, 1e12 * measured,
                        1e12 * (*middle - edge.time));
        }
    }

    for (reference::Rail rail : {reference::Rail::low, reference::Rail::high}) {
        run(session, {reference::park_alter(rail, inputs.stop)}, inputs.stop);
        const double level = rail == reference::Rail::low ? 0.0 : vdd;
        EXPECT_LT(crosstalk::peak_excursion(wave(session, deck.aggressor_near), level), 1e-9);
    }

    // a ramp must start after time 0
    const double half = reference::full_ramp(100e-12, Edge::rise, liberty()) / 2;
    EXPECT_THROW(reference::aggressor_alter({half, 100e-12, Edge::rise}, liberty()), std::runtime_error);
    EXPECT_NO_THROW(reference::aggressor_alter({half + 1e-12, 100e-12, Edge::rise}, liberty()));
    EXPECT_THROW(reference::aggressor_alter({1e-9, 0.0, Edge::rise}, liberty()), std::runtime_error);
    EXPECT_THROW(reference::park_alter(reference::Rail::low, 0.0), std::runtime_error);
}

TEST(ReferenceDeck, GarbledInputsFail) {
    const layout::Case layout_case = small_case("dfrtp_4", {"sdfxbp_1", "D"}, {"dlxtp_1", "GATE"}, {{"edfxtp_1", "CLK"}});
    const reference::DeckInputs good = deck_inputs(layout_case, true, stub_header(), stub_netlist("stub.spice"));
    ASSERT_EQ(failure_of(good), "");

    auto expect_failure = [&](const std::string& what, const std::function<void(reference::DeckInputs&)>& change,
                              const std::string& part) {
        reference::DeckInputs inputs = good;
        change(inputs);
        const std::string failure = failure_of(inputs);
        EXPECT_TRUE(mentions(failure, part)) << what << ": '" << failure << "'";
    };

    // unknown cells and cells the netlist lacks
    expect_failure("nokit_1 driver", [](auto& inputs) { inputs.layout_case.nets[0].driver.cell = "nokit_1"; }, "nokit_1");
    expect_failure("nokit_1 receiver", [](auto& inputs) { inputs.layout_case.nets[2].receiver.cell = "nokit_1"; },
                   "nokit_1");
    expect_failure("netlist without a cell",
                   [](auto& inputs) { inputs.netlist = stub_netlist("stub_without.spice", "edfxtp_1"); },
                   "no cell sky130_fd_sc_hd__edfxtp_1");
    expect_failure("no netlist", [](auto& inputs) { inputs.netlist = (scratch() / "absent.spice").string(); },
                   "no such file");
    expect_failure("no header", [](auto& inputs) { inputs.header = (scratch() / "absent.spice").string(); },
                   "no such file");

    // nets
    expect_failure("missing victim", [](auto& inputs) { inputs.victim = "V9"; }, "no signal net V9");
    expect_failure("missing aggressor", [](auto& inputs) { inputs.aggressor = "A9"; }, "no signal net A9");
    expect_failure("supply aggressor", [](auto& inputs) { inputs.aggressor = "VGND"; }, "no signal net VGND");
    expect_failure("victim as aggressor", [](auto& inputs) { inputs.aggressor = "V"; }, "both the victim");
    expect_failure("held net missing from the RC", [](auto& inputs) { inputs.rc.driver_node.erase("A2"); },
                   "no driver node for net A2");
    expect_failure("RC net missing from the case", [](auto& inputs) { inputs.rc.receiver_node["A7"] = "m_v_1"; },
                   "net A7");

    // nodes
    expect_failure("driver node on no line", [](auto& inputs) { inputs.rc.driver_node["V"] = "m_nowhere"; },
                   "m_nowhere");
    expect_failure("receiver node on no line", [](auto& inputs) { inputs.rc.receiver_node["A1"] = "m_nowhere"; },
                   "m_nowhere");
    expect_failure("node of another net", [](auto& inputs) { inputs.rc.receiver_node["A1"] = "m_v_2"; }, "both");
    expect_failure("node outside m_", [](auto& inputs) { inputs.rc.lines.push_back("r99 m_v_2 clock 1"); }, "clock");
    expect_failure("not an R or C", [](auto& inputs) { inputs.rc.lines.push_back("l1 m_v_2 0 1n"); }, "not an R or C");

    // pins
    expect_failure("victim driven from its other output", [](auto& inputs) {
        inputs.layout_case.nets[0].driver = {"sdfxbp_1", "Q_N"};
    }, "pin Q_N");
    expect_failure("receiver at a pin without a held state", [](auto& inputs) {
        inputs.layout_case.nets[1].receiver = {"sdfxbp_1", "SCD"};
    }, "pin SCD");
    expect_failure("receiver at an output", [](auto& inputs) { inputs.layout_case.nets[1].receiver.pin = "Q"; },
                   "pin Q");

    // times
    expect_failure("stop before the launch", [](auto& inputs) { inputs.stop = 1e-9; }, "not after the launch");
    expect_failure("step past the stop", [](auto& inputs) { inputs.max_step = inputs.stop; }, "not below the stop");
    expect_failure("no clock slew", [](auto& inputs) { inputs.clock_slew = 0.0; }, "not positive");

    // template
    const std::string text = [&] {
        std::ifstream input(good.template_path);
        std::stringstream buffer;
        buffer << input.rdbuf();
        return buffer.str();
    }();
    expect_failure("placeholder left unfilled", [&](auto& inputs) {
        inputs.template_path = write_file("extra.sp", text + "* {{corner}}\n");
    }, "{{corner}} has no value");
    std::string without_save = text;
    without_save.replace(without_save.find("{{save}}"), 8, "v(clock)");
    expect_failure("value without a placeholder", [&](auto& inputs) {
        inputs.template_path = write_file("without_save.sp", without_save);
    }, "no placeholder {{save}}");
    expect_failure("no template", [](auto& inputs) { inputs.template_path = (scratch() / "absent.sp").string(); },
                   "cannot open");
}

TEST(ReferenceDeck, Dfrtp4Runs) { check_cell("dfrtp_4", {"dfrtp_4", "CLK"}, {"sdfxbp_1", "D"}, {{"dlclkp_1", "GATE"}}); }
TEST(ReferenceDeck, Sdfxbp1Runs) { check_cell("sdfxbp_1", {"sdfxbp_1", "CLK"}, {"dfrtp_4", "D"}); }
TEST(ReferenceDeck, Edfxtp1Runs) { check_cell("edfxtp_1", {"edfxtp_1", "CLK"}, {"sdlclkp_4", "GATE"}); }
TEST(ReferenceDeck, Dlxtp1Runs) { check_cell("dlxtp_1", {"dlxtp_1", "GATE"}, {"edfxtp_1", "D"}); }
TEST(ReferenceDeck, Dlclkp1Runs) { check_cell("dlclkp_1", {"dlxtp_1", "D"}, {"dlclkp_1", "CLK"}); }
TEST(ReferenceDeck, Sdlclkp4Runs) { check_cell("sdlclkp_4", {"sdlclkp_4", "GATE"}, {"sdlclkp_4", "CLK"}); }

// The quiet stage delay of dfrtp_4 on the small RC against the prediction's
// own deck, built through its public functions on the same RC as a SPEF.
TEST(ReferenceDeck, Dfrtp4QuietStageMatchesThePredictionDeck) {
    const layout::Case layout_case = small_case("dfrtp_4", {"sdfxbp_1", "D"}, {"dlxtp_1", "GATE"});
    const reference::DeckInputs inputs = deck_inputs(layout_case, false, kit_header(), extracted_cells());
    const reference::Deck deck = reference::reference_deck(inputs);

    const std::vector<double> ours = measured_in_child([&] {
        spice::Session session;
        const auto begin = std::chrono::steady_clock::now();
        session.load(deck.lines);
        std::vector<double> figures;
        const double load = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        for (Launch launch : {Launch::rise, Launch::fall}) {
            run(session, quiet_alters("dfrtp_4", launch, inputs.stop), inputs.stop);
            const Edge edge = launch == Launch::rise ? Edge::rise : Edge::fall;
            const Quiet quiet = quiet_delays(wave(session, deck.clock), Edge::rise, deck.launch,
                                             wave(session, deck.victim_driver), wave(session, deck.victim_receiver), edge);
            figures.push_back(quiet.stage);
            figures.push_back(quiet.driver);
        }
        figures.push_back(load);
        return figures;
    });

    // the same two nets as SPEF, in pF and ohm
    views::SpefDesign spef;
    spef.design = "small_dfrtp_4";
    for (const auto& [name, receiver] : std::map<std::string, std::string>{{"V", "rcv_V:D"}, {"A1", "rcv_A1:GATE"}}) {
        views::SpefNet net;
        net.name = name;
        const std::string driver = "drv_" + name + ":Q";
        const std::string middle = name + ":1";
        net.connections = {{driver, 'O'}, {receiver, 'I'}};
        net.resistors = {{driver, middle, kPiece}, {middle, receiver, kPiece}};
        net.caps = {{driver, "", kEndCap * 1e12}, {middle, "", kMiddleCap * 1e12}, {receiver, "", kEndCap * 1e12},
                    {middle, name == "V" ? "A1:1" : "V:1", kCoupling * 1e12}};
        spef.nets.push_back(net);
    }
    spice::DeckInputs prediction;
    prediction.template_path = kSource + "/decks/driver.sp";
    prediction.kit = stack::kit_paths(pdk_root(), "sky130A");
    prediction.cells = extracted_cells();
    prediction.spef = spef;
    prediction.victim = {"V", {"dfrtp_4", "Q"}, {"sdfxbp_1", "D"}};
    prediction.aggressor = {"A1", {"dfrtp_4", "Q"}, {"dlxtp_1", "GATE"}};
    prediction.victim_edge = spice::Edge::rise;
    prediction.clock_slew = kClockSlew;
    const stack::LibertyHeader kit_liberty = stack::read_liberty_header(prediction.kit.liberty);
    const spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, kClockSlew, kit_liberty);
    prediction.stop = schedule.launch() + kAfterLaunch;
    prediction.max_step = kMaxStep;
    prediction.aggressor_edge = {prediction.stop + 1e-9, 100e-12, spice::Edge::rise};
    const std::vector<double> theirs = measured_in_child([&] {
        spice::Session session;
        const auto begin = std::chrono::steady_clock::now();
        session.load(spice::driver_deck(prediction));
        std::vector<double> figures;
        const double load = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        for (spice::Edge victim_edge : {spice::Edge::rise, spice::Edge::fall}) {
            const spice::Schedule launch = spice::driver_schedule("dfrtp_4", victim_edge, kClockSlew, kit_liberty);
            run(session, spice::stimulus_alters(launch, victim_edge, false, kit_liberty.voltage), prediction.stop);
            const Edge edge = victim_edge == spice::Edge::rise ? Edge::rise : Edge::fall;
            const Quiet quiet = quiet_delays(wave(session, "v(clock)"), Edge::rise, launch.launch(),
                                             wave(session, "v(n_drv_V_Q)"), wave(session, "v(n_rcv_V_D)"), edge);
            figures.push_back(quiet.stage);
            figures.push_back(quiet.driver);
        }
        figures.push_back(load);
        return figures;
    });
    ASSERT_EQ(ours.size(), 5u);
    ASSERT_EQ(theirs.size(), 5u);
    std::printf("figure loads: reference deck %.1f s, prediction deck %.1f s\n", ours[4], theirs[4]);

    for (std::size_t index : {0u, 2u}) {
        const char* name = index == 0 ? "rise" : "fall";
        std::printf("figure dfrtp_4 quiet %s: reference stage %.3f ps driver %.3f ps, prediction deck stage %.3f ps "
                    "driver %.3f ps, stage difference %.4f ps\n",
                    name, 1e12 * ours[index], 1e12 * ours[index + 1], 1e12 * theirs[index], 1e12 * theirs[index + 1],
                    1e12 * (ours[index] - theirs[index]));
        EXPECT_NEAR(ours[index], theirs[index], 1e-12) << name;
        EXPECT_NEAR(ours[index + 1], theirs[index + 1], 1e-12) << name;
    }
}
