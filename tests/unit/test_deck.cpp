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
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "extracted_cells.h"
#include "layout/cell_pins.h"
#include "quasi3d/extract.h"
#include "quasi3d/section_cache.h"
#include "spice/deck.h"
#include "spice/run_cache.h"

using namespace xtalk;
namespace fs = std::filesystem;

namespace {

const std::string kSource = XTALK_SOURCE_DIR;

struct Prepared {
    stack::Stack stack;
    layout::Case layout_case;
    views::SpefDesign spef;
};

const Prepared& prepared() {
    static Prepared result = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        Prepared made;
        made.stack = stack::read_stack(stack::kit_paths(root, "sky130A"));
        made.layout_case = layout::read_case(kSource + "/tests/cases/par_met1_s2_l400_a1.case");
        quasi3d::SectionCache cache;
        const quasi3d::Extraction extraction = quasi3d::extract(made.layout_case, made.stack, cache);
        made.spef = quasi3d::assemble_spef(made.layout_case, made.stack, extraction);
        return made;
    }();
    return result;
}

spice::DeckNet deck_net(const layout::Case& layout_case, const std::string& name) {
    const layout::Net* net = layout_case.find_net(name);
    if (!net) throw std::runtime_error("no net " + name + " in " + layout_case.name);
    return {net->name, net->driver, net->receiver};
}

spice::DeckInputs inputs() {
    const Prepared& made = prepared();
    spice::DeckInputs result;
    result.template_path = kSource + "/decks/driver.sp";
    result.kit = made.stack.sources;
    result.cells = extracted_cells();
    result.spef = made.spef;
    result.victim = deck_net(made.layout_case, "V");
    result.aggressor = deck_net(made.layout_case, "A1");
    result.victim_edge = spice::Edge::rise;
    result.clock_slew = 0.1e-9;
    const spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, result.clock_slew, made.stack.liberty);
    result.aggressor_edge = {schedule.launch() + 0.3e-9, 0.1e-9, spice::Edge::rise};
    result.stop = schedule.launch() + 1.5e-9;
    result.max_step = 5e-12;
    return result;
}

// A tiny hand-made design: V from drv_V:Q to rcv_V:D in two pieces, A1 beside it.
views::SpefDesign small_design() {
    views::SpefDesign design;
    design.design = "small";
    views::SpefNet victim;
    victim.name = "V";
    victim.connections = {{"drv_V:Q", 'O'}, {"rcv_V:D", 'I'}};
    victim.resistors = {{"drv_V:Q", "V:1", 10.0}, {"V:1", "rcv_V:D", 10.0}};
    victim.caps = {{"drv_V:Q", "", 0.001}, {"V:1", "", 0.002}, {"V:1", "A1:1", 0.0005}};
    views::SpefNet aggressor;
    aggressor.name = "A1";
    aggressor.connections = {{"drv_A1:Q", 'O'}, {"rcv_A1:GATE", 'I'}};
    aggressor.resistors = {{"drv_A1:Q", "A1:1", 10.0}, {"A1:1", "rcv_A1:GATE", 10.0}};
    aggressor.caps = {{"A1:1", "", 0.002}, {"A1:1", "V:1", 0.0005}};
    design.nets = {victim, aggressor};
    return design;
}

spice::DeckInputs small_inputs() {
    spice::DeckInputs result = inputs();
    result.spef = small_design();
    return result;
}

std::string failure_of(const spice::DeckInputs& deck_inputs) {
    try {
        spice::driver_deck(deck_inputs);
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

std::string lower(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::pair<std::string, std::string> ordered(const std::string& first, const std::string& second) {
    return first < second ? std::make_pair(first, second) : std::make_pair(second, first);
}

// Element lines outside the kit cells, as a type letter, two lowered nodes in
// order and a value.
struct Element {
    char type;
    std::string first;
    std::string second;
    double value;
};

std::vector<Element> rc_elements(const std::vector<std::string>& deck) {
    std::vector<Element> result;
    bool in_cell = false;
    for (const auto& line : deck) {
        const std::vector<std::string> tokens = words(line);
        if (tokens.empty()) continue;
        const std::string keyword = lower(tokens.front());
        if (keyword == ".subckt") in_cell = true;
        if (keyword == ".ends") in_cell = false;
        if (in_cell || (keyword.front() != 'r' && keyword.front() != 'c')) continue;
        if (tokens.size() != 4) throw std::runtime_error("element line of " + std::to_string(tokens.size()) + " words");
        const auto pair = ordered(lower(tokens[1]), lower(tokens[2]));
        result.push_back({keyword.front(), pair.first, pair.second, std::stod(tokens[3])});
    }
    return result;
}

struct Crossing {
    double time;
    bool rising;
};

std::vector<Crossing> pwl_crossings(const std::string& points, double level) {
    const std::vector<std::string> tokens = words(points);
    std::vector<Crossing> result;
    for (std::size_t k = 2; k + 1 < tokens.size(); k += 2) {
        const double t0 = std::stod(tokens[k - 2]), v0 = std::stod(tokens[k - 1]);
        const double t1 = std::stod(tokens[k]), v1 = std::stod(tokens[k + 1]);
        if ((v0 - level) * (v1 - level) < 0.0) result.push_back({t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0});
    }
    return result;
}

double pwl_crossing(const std::string& points, double level) {
    const std::vector<std::string> tokens = words(points);
    for (std::size_t k = 2; k + 1 < tokens.size(); k += 2) {
        const double t0 = std::stod(tokens[k - 2]), v0 = std::stod(tokens[k - 1]);
        const double t1 = std::stod(tokens[k]), v1 = std::stod(tokens[k + 1]);
        if ((v0 - level) * (v1 - level) <= 0.0 && v0 != v1) return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
    }
    throw std::runtime_error("no crossing of " + std::to_string(level));
}

std::string pwl_of(const std::vector<std::string>& deck, const std::string& source) {
    for (const auto& line : deck) {
        if (line.rfind(source + " ", 0) != 0) continue;
        const auto open = line.find("pwl(");
        const auto close = line.rfind(')');
        if (open == std::string::npos || close == std::string::npos) break;
        return line.substr(open + 4, close - open - 4);
    }
    throw std::runtime_error("no pwl source " + source);
}

}  // namespace

TEST(Deck, SpiceNodeNames) {
    EXPECT_EQ(spice::spice_node("drv_V:Q"), "n_drv_V_Q");
    EXPECT_EQ(spice::spice_node("V:3"), "n_V_3");
    EXPECT_THROW(spice::spice_node("V:3.5"), std::runtime_error);
    EXPECT_THROW(spice::spice_node("V 3"), std::runtime_error);
    EXPECT_THROW(spice::spice_node(""), std::runtime_error);
}

// Every resistor and cap of the SPEF is in the deck once, coupling caps once
// for both of their nets, in ohms and farads.
TEST(Deck, EveryElementOfTheSpefOnce) {
    const spice::DeckInputs deck_inputs = inputs();
    const std::vector<std::string> deck = spice::driver_deck(deck_inputs);
    const std::vector<Element> elements = rc_elements(deck);
    ASSERT_EQ(deck_inputs.spef.cap_unit, "1 PF");
    ASSERT_EQ(deck_inputs.spef.res_unit, "1 OHM");

    std::vector<Element> expected;
    std::map<std::pair<std::string, std::string>, int> coupling_sides;
    for (const auto& net : deck_inputs.spef.nets) {
        for (const auto& resistor : net.resistors) {
            const auto pair = ordered(lower(spice::spice_node(resistor.from)), lower(spice::spice_node(resistor.to)));
            expected.push_back({'r', pair.first, pair.second, resistor.value});
        }
        for (const auto& cap : net.caps) {
            const std::string other = cap.other.empty() ? "0" : lower(spice::spice_node(cap.other));
            const auto pair = ordered(lower(spice::spice_node(cap.node)), other);
            if (!cap.other.empty() && coupling_sides[pair]++ > 0) continue;
            expected.push_back({'c', pair.first, pair.second, cap.value * 1e-12});
        }
    }
    EXPECT_GT(coupling_sides.size(), 30u);
    for (const auto& [pair, sides] : coupling_sides) EXPECT_EQ(sides, 2) << pair.first << " " << pair.second;

    ASSERT_EQ(elements.size(), expected.size());
    std::vector<bool> used(elements.size(), false);
    for (const auto& want : expected) {
        int matches = 0;
        for (std::size_t k = 0; k < elements.size(); ++k) {
            const Element& have = elements[k];
            if (have.type != want.type || have.first != want.first || have.second != want.second) continue;
            ++matches;
            used[k] = true;
            EXPECT_NEAR(have.value, want.value, 1e-12 * want.value) << want.first << " " << want.second;
        }
        EXPECT_EQ(matches, 1) << want.type << " " << want.first << " " << want.second;
    }
    EXPECT_EQ(std::count(used.begin(), used.end(), false), 0);
}

TEST(Deck, TitleFirstOneTranNothingUnfilled) {
    const spice::DeckInputs deck_inputs = inputs();
    const std::vector<std::string> deck = spice::driver_deck(deck_inputs);
    ASSERT_FALSE(deck.empty());
    EXPECT_EQ(deck.front().rfind("xtalk driver deck par_met1_s2_l400_a1: victim V rise, aggressor A1", 0), 0u)
        << deck.front();

    int trans = 0;
    std::string last;
    for (const auto& line : deck) {
        EXPECT_EQ(line.find_first_of("{}"), std::string::npos) << line;
        if (lower(line).rfind(".tran", 0) == 0) {
            ++trans;
            EXPECT_EQ(words(line), (std::vector<std::string>{".tran", "5e-12", words(line)[2], "0", "5e-12"}));
            EXPECT_NEAR(std::stod(words(line)[2]), deck_inputs.stop, 1e-21);
        }
        if (!words(line).empty()) last = line;
    }
    EXPECT_EQ(trans, 1);
    EXPECT_EQ(last, ".end");

    // the kit's models, the corner and only the needed nodes saved
    const std::string text = [&] {
        std::string joined;
        for (const auto& line : deck) joined += line + "\n";
        return joined;
    }();
    EXPECT_NE(text.find(".lib " + spice::model_library(deck_inputs.kit) + " tt\n"), std::string::npos);
    EXPECT_NE(text.find("\n.temp 25\n"), std::string::npos);
    EXPECT_NE(text.find("\nvvpwr vpwr 0 1.8\n"), std::string::npos);
    EXPECT_NE(text.find("\n.save v(clock) v(n_drv_V_Q) v(n_rcv_V_D) v(n_drv_A1_Q)\n"), std::string::npos);
    EXPECT_NE(text.find("\nxdrv_V clock data reset_b 0 0 vpwr vpwr n_drv_V_Q sky130_fd_sc_hd__dfrtp_4\n"),
              std::string::npos);
    // sdfxbp_1 D held with CLK high and scan off, sdlclkp_4 GATE with CLK high
    EXPECT_NE(text.find("\nxrcv_V vpwr n_rcv_V_D 0 0 0 0 vpwr vpwr o_rcv_V_Q o_rcv_V_Q_N sky130_fd_sc_hd__sdfxbp_1\n"),
              std::string::npos);
    EXPECT_NE(text.find("\nxrcv_A1 vpwr n_rcv_A1_GATE 0 0 0 vpwr vpwr o_rcv_A1_GCLK sky130_fd_sc_hd__sdlclkp_4\n"),
              std::string::npos);
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__dfrtp_4 "), std::string::npos);
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__sdfxbp_1 "), std::string::npos);
    EXPECT_NE(text.find("\n.subckt sky130_fd_sc_hd__sdlclkp_4 "), std::string::npos);
    EXPECT_EQ(text.find(".subckt sky130_fd_sc_hd__dlxtp_1"), std::string::npos);
}

// Three rising clock edges, the launch last. D is high at the first, low at
// the second and high at the launch for a rising victim, and high, high and
// low for a falling one.
TEST(Deck, ClockAndDataOfBothEdges) {
    spice::DeckInputs deck_inputs = inputs();
    const stack::LibertyHeader& liberty = prepared().stack.liberty;
    const spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, deck_inputs.clock_slew, liberty);
    const std::vector<std::string> rising = spice::driver_deck(deck_inputs);

    const std::string clock = pwl_of(rising, "vclock");
    const std::vector<Crossing> clock_crossings = pwl_crossings(clock, 0.9);
    ASSERT_EQ(clock_crossings.size(), 5u);
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_TRUE(clock_crossings[2 * k].rising);
        EXPECT_NEAR(clock_crossings[2 * k].time, schedule.rising[k], 1e-18) << k;
    }
    for (std::size_t k = 0; k < 2; ++k) {
        EXPECT_FALSE(clock_crossings[2 * k + 1].rising);
        EXPECT_NEAR(clock_crossings[2 * k + 1].time, schedule.falling[k], 1e-18) << k;
        EXPECT_LT(schedule.rising[k], schedule.data[k]);
        EXPECT_LT(schedule.data[k], schedule.falling[k]);
    }
    EXPECT_EQ(schedule.launch(), schedule.rising[2]);
    const std::vector<std::string> tokens = words(clock);
    const double launch_start = std::stod(tokens[tokens.size() - 4]), launch_end = std::stod(tokens[tokens.size() - 2]);
    EXPECT_NEAR((launch_end - launch_start) * 0.6, deck_inputs.clock_slew, 1e-18);
    EXPECT_EQ(tokens.back(), "1.8");

    const std::vector<Crossing> rise_data = pwl_crossings(pwl_of(rising, "vdata"), 0.9);
    EXPECT_EQ(words(pwl_of(rising, "vdata"))[1], "1.8");
    ASSERT_EQ(rise_data.size(), 2u);
    EXPECT_FALSE(rise_data[0].rising);
    EXPECT_NEAR(rise_data[0].time, schedule.data[0], 1e-18);
    EXPECT_TRUE(rise_data[1].rising);
    EXPECT_NEAR(rise_data[1].time, schedule.data[1], 1e-18);

    deck_inputs.victim_edge = spice::Edge::fall;
    const std::vector<std::string> falling = spice::driver_deck(deck_inputs);
    const std::vector<Crossing> fall_data = pwl_crossings(pwl_of(falling, "vdata"), 0.9);
    EXPECT_EQ(words(pwl_of(falling, "vdata"))[1], "1.8");
    ASSERT_EQ(fall_data.size(), 1u);
    EXPECT_FALSE(fall_data[0].rising);
    EXPECT_NEAR(fall_data[0].time, schedule.data[1], 1e-18);
    EXPECT_EQ(pwl_of(falling, "vclock"), clock);
    EXPECT_NE(falling.front().find("victim V fall"), std::string::npos);
}

// R10: the ramp's 20-80% time is the slew asked for, and its 50% time the
// alignment, in both directions.
TEST(Deck, AggressorRamp) {
    const stack::LibertyHeader& liberty = prepared().stack.liberty;
    for (spice::Edge direction : {spice::Edge::rise, spice::Edge::fall}) {
        const spice::AggressorEdge edge = {1.7e-9, 0.23e-9, direction};
        const std::string points = spice::aggressor_points(edge, liberty);
        const double low = pwl_crossing(points, 0.36), high = pwl_crossing(points, 1.44);
        EXPECT_NEAR(std::abs(high - low), 0.23e-9, 1e-21);
        EXPECT_NEAR(pwl_crossing(points, 0.9), 1.7e-9, 1e-21);
        EXPECT_EQ(words(points)[1], direction == spice::Edge::rise ? "0" : "1.8");
        EXPECT_EQ(spice::aggressor_alter(edge, liberty), "alter @vagg[pwl] = [ " + points + " ]");
    }

    // the ramp of 0.6 ns slew lasts 1 ns, so it must be centred past 0.5 ns
    EXPECT_THROW(spice::aggressor_points({0.5e-9, 0.6e-9, spice::Edge::rise}, liberty), std::runtime_error);
    EXPECT_NO_THROW(spice::aggressor_points({0.5001e-9, 0.6e-9, spice::Edge::rise}, liberty));
    EXPECT_THROW(spice::aggressor_points({1e-9, 0.0, spice::Edge::rise}, liberty), std::runtime_error);
    EXPECT_THROW(spice::aggressor_points({1e-9, std::nan(""), spice::Edge::rise}, liberty), std::runtime_error);

    stack::LibertyHeader flat = liberty;
    flat.slew_upper_fall = flat.slew_lower_fall;
    EXPECT_THROW(spice::aggressor_points({1e-9, 0.1e-9, spice::Edge::fall}, flat), std::runtime_error);
    EXPECT_NO_THROW(spice::aggressor_points({1e-9, 0.1e-9, spice::Edge::rise}, flat));

    const std::vector<std::string> deck = spice::driver_deck(inputs());
    EXPECT_EQ(pwl_of(deck, "vagg"), spice::aggressor_points(inputs().aggressor_edge, liberty));
}

TEST(Deck, MissingNetFails) {
    spice::DeckInputs deck_inputs = inputs();
    deck_inputs.aggressor.name = "A9";
    EXPECT_NE(failure_of(deck_inputs).find("no net A9"), std::string::npos);

    deck_inputs = inputs();
    deck_inputs.spef.nets.pop_back();
    EXPECT_NE(failure_of(deck_inputs).find("no net"), std::string::npos);

    // a SPEF net the deck was not told about
    deck_inputs = small_inputs();
    views::SpefNet extra = deck_inputs.spef.nets.back();
    extra.name = "A2";
    deck_inputs.spef.nets.push_back(extra);
    EXPECT_NE(failure_of(deck_inputs).find("neither"), std::string::npos);
}

TEST(Deck, HeldNetGetsItsSourceAndRC) {
    spice::DeckInputs deck_inputs = small_inputs();
    views::SpefNet held;
    held.name = "A2";
    held.connections = {{"drv_A2:GCLK", 'O'}, {"rcv_A2:CLK", 'I'}};
    held.resistors = {{"drv_A2:GCLK", "rcv_A2:CLK", 5.0}};
    held.caps = {{"rcv_A2:CLK", "", 0.003}};
    deck_inputs.spef.nets.push_back(held);
    deck_inputs.held.push_back({"A2", {"dlclkp_1", "GCLK"}, {"dfrtp_4", "CLK"}});
    const std::vector<std::string> deck = spice::driver_deck(deck_inputs);
    std::string text;
    for (const auto& line : deck) text += line + "\n";
    EXPECT_NE(text.find("\nvhold_A2 n_drv_A2_GCLK 0 0\n"), std::string::npos);
    // dfrtp_4 receiving a clock is held in reset with D low
    EXPECT_NE(text.find("\nxrcv_A2 n_rcv_A2_CLK 0 0 0 0 vpwr vpwr o_rcv_A2_Q sky130_fd_sc_hd__dfrtp_4\n"),
              std::string::npos);
    EXPECT_EQ(rc_elements(deck).size(), 4u + 4u + 2u);
}

TEST(Deck, GarbledSpefFails) {
    // a node with caps but no resistor to the driver
    spice::DeckInputs deck_inputs = small_inputs();
    deck_inputs.spef.nets[0].caps.push_back({"V:7", "", 0.001});
    EXPECT_NE(failure_of(deck_inputs).find("not reached"), std::string::npos);

    // two SPEF nodes on one SPICE node
    deck_inputs = small_inputs();
    deck_inputs.spef.nets[0].resistors.push_back({"V:1", "V_1", 3.0});
    EXPECT_NE(failure_of(deck_inputs).find("both become"), std::string::npos);

    // the two sides of a coupling cap disagree, in both orders
    for (double aggressor_side : {0.0004, 0.0006}) {
        deck_inputs = small_inputs();
        deck_inputs.spef.nets[1].caps[1].value = aggressor_side;
        EXPECT_NE(failure_of(deck_inputs).find("on one net"), std::string::npos) << aggressor_side;
    }

    // the two sides may differ by rounding only, 1e-9 of the value
    deck_inputs = small_inputs();
    deck_inputs.spef.nets[1].caps[1].value = 0.0005 * (1 + 2e-9);
    EXPECT_NE(failure_of(deck_inputs).find("on one net"), std::string::npos);
    deck_inputs.spef.nets[1].caps[1].value = 0.0005 * (1 + 0.5e-9);
    EXPECT_EQ(failure_of(deck_inputs), "");

    // coupling to a node of no net
    deck_inputs = small_inputs();
    deck_inputs.spef.nets[0].caps[2].other = "B:1";
    EXPECT_NE(failure_of(deck_inputs).find("no deck net holds"), std::string::npos);

    // a pin missing from *CONN, a zero resistor, an unknown unit
    deck_inputs = small_inputs();
    deck_inputs.spef.nets[0].connections.pop_back();
    EXPECT_NE(failure_of(deck_inputs).find("no *CONN entry rcv_V:D"), std::string::npos);
    deck_inputs = small_inputs();
    deck_inputs.spef.nets[0].resistors[0].value = 0.0;
    EXPECT_NE(failure_of(deck_inputs).find("resistor"), std::string::npos);
    deck_inputs = small_inputs();
    deck_inputs.spef.cap_unit = "1 NF";
    EXPECT_NE(failure_of(deck_inputs).find("*C_UNIT"), std::string::npos);

    // the small design itself is a good deck
    EXPECT_EQ(failure_of(small_inputs()), "");
}

TEST(Deck, UnsupportedCellsFail) {
    spice::DeckInputs deck_inputs = small_inputs();
    deck_inputs.victim.driver = {"nokit_1", "Q"};
    EXPECT_NE(failure_of(deck_inputs).find("no deck launches a victim from cell nokit_1"), std::string::npos);
    deck_inputs.victim.driver = {"dlclkp_1", "Q"};
    EXPECT_NE(failure_of(deck_inputs).find("launches dlclkp_1 GCLK only"), std::string::npos);
    deck_inputs.victim.driver = {"dlxtp_1", "Q"};
    EXPECT_EQ(failure_of(deck_inputs), "");

    deck_inputs = small_inputs();
    deck_inputs.victim.receiver = {"sdfxbp_1", "Q"};
    deck_inputs.spef.nets[0].connections[1].node = "rcv_V:Q";
    deck_inputs.spef.nets[0].resistors[1].to = "rcv_V:Q";
    EXPECT_NE(failure_of(deck_inputs).find("no held state"), std::string::npos);
}

TEST(Deck, TimesOutOfOrderFail) {
    spice::DeckInputs deck_inputs = small_inputs();
    const spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, deck_inputs.clock_slew, prepared().stack.liberty);
    deck_inputs.stop = schedule.launch();
    EXPECT_NE(failure_of(deck_inputs).find("not after the launch"), std::string::npos);
    deck_inputs.stop = schedule.launch() * 1.001;
    EXPECT_EQ(failure_of(deck_inputs), "");

    deck_inputs = small_inputs();
    deck_inputs.max_step = deck_inputs.stop;
    EXPECT_NE(failure_of(deck_inputs).find("maximum step"), std::string::npos);
    deck_inputs.max_step = -1e-12;
    EXPECT_NE(failure_of(deck_inputs).find("maximum step"), std::string::npos);

    deck_inputs = small_inputs();
    deck_inputs.clock_slew = 0.0;
    EXPECT_NE(failure_of(deck_inputs).find("clock slew"), std::string::npos);
}

TEST(Deck, TemplatePlaceholdersMatchTheValues) {
    const fs::path folder = fs::temp_directory_path() / ("xtalk-deck-" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::ifstream original(kSource + "/decks/driver.sp");
    std::stringstream buffer;
    buffer << original.rdbuf();
    const std::string text = buffer.str();

    spice::DeckInputs deck_inputs = small_inputs();
    deck_inputs.template_path = (folder / "unknown.sp").string();
    std::ofstream(deck_inputs.template_path) << text << "* {bogus}\n";
    EXPECT_NE(failure_of(deck_inputs).find("{bogus} has no value"), std::string::npos);

    deck_inputs.template_path = (folder / "short.sp").string();
    std::string without = text;
    without.erase(without.find("{coupling}"), std::string("{coupling}").size());
    std::ofstream(deck_inputs.template_path) << without;
    EXPECT_NE(failure_of(deck_inputs).find("no placeholder {coupling}"), std::string::npos);

    deck_inputs.template_path = (folder / "missing.sp").string();
    EXPECT_NE(failure_of(deck_inputs).find("cannot open"), std::string::npos);
    fs::remove_all(folder);
}

// Loads the deck in ngspice once and finds Q rising at the launch edge after
// its pulse, both receivers quiet from the launch on, the aggressor's ramp
// where it was put, and the run reaching its stop time.
TEST(DeckNgspice, QRisesAtTheLaunchEdge) {
    const spice::DeckInputs deck_inputs = inputs();
    const stack::LibertyHeader& liberty = prepared().stack.liberty;
    const spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, deck_inputs.clock_slew, liberty);
    std::vector<std::string> deck = spice::driver_deck(deck_inputs);
    ASSERT_EQ(deck.back(), ".end");

    const double vdd = liberty.voltage;
    const std::string middle = std::to_string(liberty.input_threshold_rise / 100 * vdd);
    const std::string low = std::to_string(liberty.slew_lower_rise / 100 * vdd);
    const std::string high = std::to_string(liberty.slew_upper_rise / 100 * vdd);
    char window[80];
    std::snprintf(window, sizeof window, "from=%.15g to=%.15g", schedule.launch() - schedule.clock_ramp,
                  deck_inputs.stop);
    deck.insert(deck.end() - 1,
                {".save v(o_rcv_V_Q) v(o_rcv_A1_GCLK)",
                 ".meas tran clock_launch when v(clock)=" + middle + " rise=3",
                 ".meas tran q_first_rise when v(n_drv_V_Q)=" + middle + " rise=1",
                 ".meas tran q_fall when v(n_drv_V_Q)=" + middle + " fall=1",
                 ".meas tran q_rise when v(n_drv_V_Q)=" + middle + " rise=2",
                 ".meas tran receiver_rise when v(n_rcv_V_D)=" + middle + " rise=2",
                 ".meas tran victim_receiver_swing pp v(o_rcv_V_Q) " + std::string(window),
                 ".meas tran aggressor_receiver_swing pp v(o_rcv_A1_GCLK) " + std::string(window),
                 ".meas tran aggressor_middle when v(n_drv_A1_Q)=" + middle + " rise=1",
                 ".meas tran aggressor_slew trig v(n_drv_A1_Q) val=" + low + " rise=1 targ v(n_drv_A1_Q) val=" +
                     high + " rise=1",
                 ".meas tran last_time max time"});

    const fs::path folder = fs::temp_directory_path() / ("xtalk-deck-ngspice-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    struct Remover {
        fs::path folder;
        ~Remover() {
            std::error_code ignored;
            fs::remove_all(folder, ignored);
        }
    } remover{folder};
    {
        std::ofstream file(folder / "driver.sp");
        for (const auto& line : deck) file << line << "\n";
        // the kit's start-up settings, and one thread
        std::ofstream(folder / ".spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
    }

    const auto start = std::chrono::steady_clock::now();
    const std::string command = "cd '" + folder.string() + "' && ngspice -b driver.sp 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char block[4096];
    while (std::size_t count = std::fread(block, 1, sizeof block, pipe)) output.append(block, count);
    const int status = ::pclose(pipe);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "ngspice -b of the driver deck: " << seconds << " s\n";
    RecordProperty("ngspice_batch_seconds", std::to_string(seconds));

    ASSERT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << output;
    const std::regex bad("error|timestep too small|aborted|failed", std::regex::icase);
    std::istringstream lines(output);
    std::string line;
    std::map<std::string, double> measured;
    const std::regex result("^\\s*(\\w+)\\s*=\\s*([-+0-9.eE]+)");
    while (std::getline(lines, line)) {
        EXPECT_FALSE(std::regex_search(line, bad)) << line;
        std::smatch match;
        if (std::regex_search(line, match, result)) measured[match[1]] = std::stod(match[2]);
    }
    for (const char* name :
         {"clock_launch", "q_first_rise", "q_fall", "q_rise", "receiver_rise", "victim_receiver_swing",
          "aggressor_receiver_swing", "aggressor_middle", "aggressor_slew", "last_time"})
        ASSERT_TRUE(measured.count(name)) << name << "\n" << output;

    std::cout << "clock to Q " << (measured["q_rise"] - measured["clock_launch"]) * 1e12 << " ps, clock to receiver "
              << (measured["receiver_rise"] - measured["clock_launch"]) * 1e12 << " ps\n";
    std::cout << "receiver output swing from the launch: victim " << measured["victim_receiver_swing"] * 1e3
              << " mV, aggressor " << measured["aggressor_receiver_swing"] * 1e3 << " mV\n";
    EXPECT_NEAR(measured["clock_launch"], schedule.launch(), 1e-13);
    EXPECT_GT(measured["q_first_rise"], schedule.rising[0]);
    EXPECT_LT(measured["q_first_rise"], schedule.rising[1]);
    EXPECT_GT(measured["q_fall"], schedule.rising[1]);
    EXPECT_LT(measured["q_fall"], schedule.launch());
    EXPECT_GT(measured["q_rise"], schedule.launch());
    EXPECT_LT(measured["q_rise"], deck_inputs.stop);
    EXPECT_GT(measured["receiver_rise"], measured["q_rise"]);
    EXPECT_LT(measured["victim_receiver_swing"], 0.01 * vdd);
    EXPECT_LT(measured["aggressor_receiver_swing"], 0.01 * vdd);
    EXPECT_NEAR(measured["aggressor_middle"], deck_inputs.aggressor_edge.time, 1e-13);
    EXPECT_NEAR(measured["aggressor_slew"], deck_inputs.aggressor_edge.slew, 1e-13);
    // ngspice prints 7 digits, and its last point can fall 1e-25 s short of the stop
    EXPECT_NEAR(measured["last_time"], deck_inputs.stop, 1e-13);
}

// value of a PWL point list at a time, linear between points
static double pwl_at(const std::string& text, double time) {
    std::istringstream words(text);
    std::vector<std::pair<double, double>> list;
    double at = 0.0, value = 0.0;
    while (words >> at >> value) list.push_back({at, value});
    for (std::size_t k = 0; k + 1 < list.size(); ++k)
        if (time >= list[k].first && time <= list[k + 1].first)
            return list[k].second + (time - list[k].first) / (list[k + 1].first - list[k].first) *
                                        (list[k + 1].second - list[k].second);
    return list.back().second;
}

TEST(Deck, HeldDataKeepsTheVictimAtItsLaunchValue) {
    stack::LibertyHeader liberty;
    liberty.voltage = 1.8;
    liberty.slew_lower_rise = liberty.slew_lower_fall = 20.0;
    liberty.slew_upper_rise = liberty.slew_upper_fall = 80.0;
    spice::Schedule schedule = spice::driver_schedule("dfrtp_4", spice::Edge::rise, 0.1e-9, liberty);
    double launch = schedule.launch();
    EXPECT_NEAR(pwl_at(spice::data_points(schedule, spice::Edge::rise, false, 1.8), launch), 1.8, 1e-12);
    EXPECT_NEAR(pwl_at(spice::data_points(schedule, spice::Edge::rise, true, 1.8), launch), 0.0, 1e-12);
    EXPECT_NEAR(pwl_at(spice::data_points(schedule, spice::Edge::fall, false, 1.8), launch), 0.0, 1e-12);
    EXPECT_NEAR(pwl_at(spice::data_points(schedule, spice::Edge::fall, true, 1.8), launch), 1.8, 1e-12);
    // the first edge still captures a high D in every form
    for (bool held : {false, true})
        for (auto edge : {spice::Edge::rise, spice::Edge::fall})
            EXPECT_NEAR(pwl_at(spice::data_points(schedule, edge, held, 1.8), schedule.rising[0]), 1.8, 1e-12);
    EXPECT_EQ(spice::data_alter(schedule, spice::Edge::rise, true, 1.8).rfind("alter @vdata[pwl] = [ ", 0), 0u);
}

namespace {

const std::vector<std::string> kDriverCells = {"dfrtp_4", "sdfxbp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"};

// empty when the output pin of cell holds a timing group of exactly this arc
std::string launch_arc_failure(const std::string& liberty, const std::string& cell, const std::string& output,
                               const spice::LaunchArc& arc) {
    layout::CellPins pins;
    try {
        pins = layout::read_cell_pins(liberty, {cell});
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    for (const auto& pin : pins.at(cell)) {
        if (pin.name != output) continue;
        for (const auto& timing : pin.timing)
            if (timing.related_pin == arc.related_pin && timing.type == arc.type && timing.sense == arc.sense) return "";
        return cell + " " + output + " has no timing group " + arc.related_pin + " " + arc.type + " " + arc.sense;
    }
    return cell + " has no pin " + output;
}

// the small design with its victim driven by the output of cell
spice::DeckInputs cell_inputs(const std::string& cell, spice::Edge edge) {
    spice::DeckInputs result = small_inputs();
    const std::string output = spice::driver_cell(cell).output;
    auto rename = [&](std::string& node) {
        if (node == "drv_V:Q") node = "drv_V:" + output;
    };
    views::SpefNet& victim = result.spef.nets[0];
    for (auto& connection : victim.connections) rename(connection.node);
    for (auto& resistor : victim.resistors) {
        rename(resistor.from);
        rename(resistor.to);
    }
    for (auto& cap : victim.caps) rename(cap.node);
    result.victim.driver = {cell, output};
    result.victim_edge = edge;
    // aggressor parked past the stop time
    result.aggressor_edge = {result.stop + 1e-9, 0.1e-9, spice::Edge::rise};
    return result;
}

// the deck with each altered source's PWL replaced, as a loaded deck would run it
std::vector<std::string> altered(std::vector<std::string> deck, const std::vector<std::string>& alters) {
    for (const auto& alter : alters) {
        const std::size_t at = alter.find('@'), bracket = alter.find("[pwl]");
        const std::size_t open = alter.find("= [ "), close = alter.rfind(" ]");
        if (at == std::string::npos || bracket == std::string::npos || open == std::string::npos ||
            close == std::string::npos)
            throw std::runtime_error("unparsed alter " + alter);
        const std::string source = alter.substr(at + 1, bracket - at - 1);
        const std::string points = alter.substr(open + 4, close - open - 4);
        int replaced = 0;
        for (auto& line : deck) {
            const std::vector<std::string> tokens = words(line);
            if (tokens.size() < 4 || tokens[0] != source) continue;
            line = tokens[0] + " " + tokens[1] + " " + tokens[2] + " pwl(" + points + ")";
            ++replaced;
        }
        if (replaced != 1) throw std::runtime_error("source " + source + " found " + std::to_string(replaced) + " times");
    }
    return deck;
}

// Runs ngspice -b on the deck in a fresh folder with the kit's start-up
// settings and one thread, and returns every .meas result; a failed run, an
// error line or a missing measurement fails the test.
std::map<std::string, double> batch_run(const std::vector<std::string>& deck, const std::vector<std::string>& names) {
    const fs::path folder = fs::temp_directory_path() / ("xtalk-batch-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    {
        std::ofstream file(folder / "deck.sp");
        for (const auto& line : deck) file << line << "\n";
        std::ofstream(folder / ".spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
    }
    const std::string command = "cd '" + folder.string() + "' && ngspice -b deck.sp 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start ngspice");
    std::string output;
    char block[4096];
    while (std::size_t count = std::fread(block, 1, sizeof block, pipe)) output.append(block, count);
    const int status = ::pclose(pipe);
    fs::remove_all(folder);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("ngspice failed:\n" + output);

    const std::regex bad("error|timestep too small|aborted|failed", std::regex::icase);
    const std::regex result("^\\s*(\\w+)\\s*=\\s*([-+0-9.eE]+)");
    std::map<std::string, double> measured;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, bad)) throw std::runtime_error("ngspice reports: " + line);
        std::smatch match;
        if (std::regex_search(line, match, result)) measured[match[1]] = std::stod(match[2]);
    }
    for (const auto& name : names)
        if (!measured.count(name)) throw std::runtime_error("no measurement " + name + " in\n" + output);
    return measured;
}

std::vector<std::string> with_measures(std::vector<std::string> deck, const std::vector<std::string>& measures) {
    deck.insert(deck.end() - 1, measures.begin(), measures.end());
    return deck;
}

std::string text_of(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

struct Launched {
    double stage = 0.0;   // launch pin to receiver pin at 50%, s
    double driver = 0.0;  // launch pin to driver pin
};

// One cell as the victim's driver on the small design: in the launching deck
// the victim crosses once more, after the launch edge, and ends at its new
// rail; in the held deck without an aggressor both ends of the victim stay
// within 1% of the supply of their rail from the launch to the stop.
Launched check_cell(const std::string& cell, spice::Edge edge) {
    const stack::LibertyHeader& liberty = prepared().stack.liberty;
    const double vdd = liberty.voltage;
    const spice::DeckInputs deck_inputs = cell_inputs(cell, edge);
    const spice::Schedule schedule = spice::driver_schedule(cell, edge, deck_inputs.clock_slew, liberty);
    const std::vector<std::string> deck = spice::driver_deck(deck_inputs);
    const std::string driver = "v(n_drv_V_" + spice::driver_cell(cell).output + ")";
    const std::string receiver = "v(n_rcv_V_D)";
    const std::string middle = text_of(liberty.input_threshold_rise / 100 * vdd);
    const bool rising_clock = schedule.launch_edge == spice::Edge::rise;
    const std::string clock_count = rising_clock ? "rise=" + std::to_string(schedule.rising.size())
                                                 : "fall=" + std::to_string(schedule.falling.size());
    const std::string victim_count = edge == spice::Edge::rise ? "rise=LAST" : "fall=LAST";
    const double start = schedule.launch() - schedule.clock_ramp;
    // ngspice's last point can fall short of the stop by rounding
    const double end = deck_inputs.stop - 1e-12;
    const std::string window = "from=" + text_of(start) + " to=" + text_of(end);
    const double before = edge == spice::Edge::rise ? 0.0 : vdd;
    const double after = vdd - before;

    const auto launched = batch_run(
        with_measures(deck, {".meas tran clock_launch when v(clock)=" + middle + " " + clock_count,
                             ".meas tran driver_cross when " + driver + "=" + middle + " " + victim_count,
                             ".meas tran receiver_cross when " + receiver + "=" + middle + " " + victim_count,
                             ".meas tran driver_before find " + driver + " at=" + text_of(start),
                             ".meas tran receiver_end find " + receiver + " at=" + text_of(end)}),
        {"clock_launch", "driver_cross", "receiver_cross", "driver_before", "receiver_end"});
    EXPECT_NEAR(launched.at("clock_launch"), schedule.launch(), 1e-13) << cell;
    EXPECT_GT(launched.at("driver_cross"), schedule.launch()) << cell;
    EXPECT_GT(launched.at("receiver_cross"), launched.at("driver_cross")) << cell;
    EXPECT_LT(launched.at("receiver_cross"), deck_inputs.stop) << cell;
    EXPECT_NEAR(launched.at("driver_before"), before, 0.01 * vdd) << cell;
    EXPECT_NEAR(launched.at("receiver_end"), after, 0.01 * vdd) << cell;

    const auto held = batch_run(
        with_measures(altered(deck, spice::stimulus_alters(schedule, edge, true, vdd)),
                      {".meas tran driver_high max " + driver + " " + window,
                       ".meas tran driver_low min " + driver + " " + window,
                       ".meas tran receiver_high max " + receiver + " " + window,
                       ".meas tran receiver_low min " + receiver + " " + window}),
        {"driver_high", "driver_low", "receiver_high", "receiver_low"});
    for (const char* name : {"driver_high", "driver_low", "receiver_high", "receiver_low"})
        EXPECT_NEAR(held.at(name), before, 0.01 * vdd) << cell << " " << spice::edge_name(edge) << " held " << name;

    Launched result;
    result.stage = launched.at("receiver_cross") - launched.at("clock_launch");
    result.driver = launched.at("driver_cross") - launched.at("clock_launch");
    std::printf("%s %s: quiet stage %.2f ps, driver %.2f ps; held at %.0f mV, driver %.2f to %.2f mV, receiver "
                "%.2f to %.2f mV\n",
                cell.c_str(), spice::edge_name(edge).c_str(), 1e12 * result.stage, 1e12 * result.driver, 1e3 * before,
                1e3 * held.at("driver_low"), 1e3 * held.at("driver_high"), 1e3 * held.at("receiver_low"),
                1e3 * held.at("receiver_high"));
    return result;
}

}  // namespace

TEST(DriverCells, LaunchArcInTheKitLiberty) {
    const std::string liberty = prepared().stack.sources.liberty;
    ASSERT_EQ(fs::path(liberty).filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");
    for (const auto& cell : kDriverCells) {
        const spice::DriverCell& driver = spice::driver_cell(cell);
        EXPECT_EQ(driver.arc.related_pin, driver.launch_pin) << cell;
        EXPECT_EQ(launch_arc_failure(liberty, cell, driver.output, driver.arc), "") << cell;
    }
}

TEST(DriverCells, MissingLaunchArcFails) {
    const std::string liberty = prepared().stack.sources.liberty;
    EXPECT_NE(launch_arc_failure(liberty, "nokit_1", "Q", {"CLK", "rising_edge", "non_unate"}), "");
    EXPECT_THROW(spice::driver_cell("nokit_1"), std::runtime_error);
    EXPECT_NE(launch_arc_failure(liberty, "dfrtp_4", "Q", {"CLK", "falling_edge", "non_unate"}), "");
    EXPECT_NE(launch_arc_failure(liberty, "dfrtp_4", "Q", {"CLK", "rising_edge", "positive_unate"}), "");
    EXPECT_NE(launch_arc_failure(liberty, "dlclkp_1", "GCLK", {"GATE", "combinational", "positive_unate"}), "");
    EXPECT_NE(launch_arc_failure(liberty, "dlxtp_1", "Q", {"D", "rising_edge", "non_unate"}), "");
    EXPECT_NE(launch_arc_failure(liberty, "dlxtp_1", "Q_N", {"GATE", "rising_edge", "non_unate"}), "");
    EXPECT_NE(launch_arc_failure(kSource + "/tests/cases/nokit.lib", "dfrtp_4", "Q", {"CLK", "rising_edge", "non_unate"}),
              "");
}

// Every receiver pin of every case holds its state with all of its cell's
// other inputs tied, and every driver of a case can be launched.
TEST(DriverCells, EveryCasePinHasItsTies) {
    const std::string liberty = prepared().stack.sources.liberty;
    const layout::CellPins pins = layout::read_cell_pins(liberty, kDriverCells);
    int nets = 0;
    for (const auto& entry : fs::directory_iterator(kSource + "/tests/cases")) {
        if (entry.path().extension() != ".case") continue;
        const layout::Case layout_case = layout::read_case(entry.path().string());
        for (const auto& net : layout_case.nets) {
            if (net.supply) continue;
            ++nets;
            EXPECT_EQ(spice::driver_cell(net.driver.cell).output, net.driver.pin) << layout_case.name << " " << net.name;
            std::set<std::string> inputs, tied = {net.receiver.pin};
            for (const auto& pin : pins.at(net.receiver.cell))
                if (pin.direction == "input") inputs.insert(pin.name);
            for (const auto& [port, high] : spice::receiver_ties(net.receiver.cell, net.receiver.pin)) tied.insert(port);
            EXPECT_EQ(tied, inputs) << layout_case.name << " " << net.name << " " << net.receiver.cell << " "
                                    << net.receiver.pin;
        }
    }
    EXPECT_GT(nets, 100);
    EXPECT_THROW(spice::receiver_ties("dlclkp_1", "SCE"), std::runtime_error);
    EXPECT_THROW(spice::receiver_ties("nokit_1", "D"), std::runtime_error);
}

// Every cell and edge launches at one time, a flop's D changes while CLK is
// high, the latch's D and a clock gate's GATE while it is low, and only the
// held latch and clock gates lose the launch edge.
TEST(DriverCells, ScheduleOfEveryCell) {
    const stack::LibertyHeader& liberty = prepared().stack.liberty;
    const double launch = spice::driver_schedule("dfrtp_4", spice::Edge::rise, 0.1e-9, liberty).launch();
    for (const auto& cell : kDriverCells)
        for (auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            const spice::Schedule schedule = spice::driver_schedule(cell, edge, 0.1e-9, liberty);
            const spice::DriverKind kind = spice::driver_cell(cell).kind;
            const std::string name = cell + " " + spice::edge_name(edge);
            EXPECT_NEAR(schedule.launch(), launch, 1e-18) << name;
            const bool falling = kind == spice::DriverKind::clock_gate && edge == spice::Edge::fall;
            EXPECT_EQ(schedule.launch_edge, falling ? spice::Edge::fall : spice::Edge::rise) << name;
            EXPECT_GT(schedule.rising.front() - schedule.rise_ramp / 2, 0.0) << name;
            for (std::size_t k = 0; k < 2 && !falling; ++k) {
                if (kind == spice::DriverKind::flop) {
                    EXPECT_GT(schedule.data[k], schedule.rising[k]) << name;
                    EXPECT_LT(schedule.data[k], schedule.falling[k]) << name;
                } else {
                    EXPECT_GT(schedule.data[k], schedule.falling[k]) << name;
                    EXPECT_LT(schedule.data[k], schedule.rising[k + 1]) << name;
                }
            }
            const double vdd = liberty.voltage;
            const std::size_t launching = pwl_crossings(spice::clock_points(schedule, false, vdd), vdd / 2).size();
            const std::size_t held = pwl_crossings(spice::clock_points(schedule, true, vdd), vdd / 2).size();
            EXPECT_EQ(launching, schedule.rising.size() + schedule.falling.size()) << name;
            EXPECT_EQ(held, kind == spice::DriverKind::flop ? launching : launching - 1) << name;
            EXPECT_EQ(spice::stimulus_alters(schedule, edge, true, vdd).size(),
                      kind == spice::DriverKind::flop ? 1u : 2u) << name;
        }
    EXPECT_THROW(spice::driver_schedule("nokit_1", spice::Edge::rise, 0.1e-9, liberty), std::runtime_error);
}

// The dfrtp_4 stimulus reads as it always has, so cached runs of its decks stay valid.
TEST(DriverCells, FlopDeckKeepsItsStimulus) {
    const std::vector<std::string> deck = spice::driver_deck(inputs());
    std::string text;
    for (const auto& line : deck) text += line + "\n";
    EXPECT_NE(text.find("\n* victim driver, reset first, launched by the third rising clock edge\n"
                        "vreset reset_b 0 pwl(0 0 1e-10 0 1.5e-10 1.8)\nvdata data 0 pwl("),
              std::string::npos);
    EXPECT_EQ(text.find("vgate"), std::string::npos);
}

class DriverCellNgspice : public ::testing::TestWithParam<std::string> {};

TEST_P(DriverCellNgspice, LaunchesAndHolds) {
    for (auto edge : {spice::Edge::rise, spice::Edge::fall}) check_cell(GetParam(), edge);
}

INSTANTIATE_TEST_SUITE_P(DeckNgspice, DriverCellNgspice, ::testing::ValuesIn(kDriverCells));

// A batch deck of dlxtp_1 on the small design, which the deck writer does
// not produce, gives the quiet rising stage delay of the deck writer within
// 0.5 ps.
TEST(DeckNgspice, BatchDeckMatchesTheLatchQuietDelay) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    const Launched ours = check_cell("dlxtp_1", spice::Edge::rise);

    std::ifstream input(kSource + "/decks/quiet_batch_dlxtp_1.sp");
    ASSERT_TRUE(input.good());
    std::vector<std::string> deck;
    std::string line;
    int paths = 0;
    int cells = 0;
    while (std::getline(input, line)) {
        for (std::size_t at = line.find("$PDK_ROOT"); at != std::string::npos; at = line.find("$PDK_ROOT")) {
            line.replace(at, 9, root);
            ++paths;
        }
        if (line.rfind(".include $CELLS", 0) == 0) {
            line = ".include " + extracted_cells();
            ++cells;
        }
        deck.push_back(line);
    }
    EXPECT_EQ(paths, 1);
    EXPECT_EQ(cells, 1);
    const auto measured = batch_run(deck, {"stage_rise"});
    std::printf("dlxtp_1 rise quiet stage: batch deck %.3f ps, deck writer %.3f ps\n", 1e12 * measured.at("stage_rise"),
                1e12 * ours.stage);
    EXPECT_NEAR(measured.at("stage_rise"), ours.stage, 0.5e-12);
}

// The opposite direction's deck is the same-direction deck with one marker
// line opening its coupling block, so only a change aimed at it reaches it.
TEST(Deck, OppositeDirectionLoadsItsOwnDeck) {
    const std::string marker = "* aggressor switches opposite to the victim edge";
    for (auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::DeckInputs same = inputs();
        same.victim_edge = edge;
        spice::DeckInputs opposite = same;
        opposite.direction = spice::Direction::opposite;
        spice::DeckInputs named = same;
        named.direction = spice::Direction::same;

        const std::vector<std::string> same_deck = spice::driver_deck(same);
        const std::vector<std::string> opposite_deck = spice::driver_deck(opposite);
        EXPECT_EQ(spice::driver_deck(named), same_deck);
        EXPECT_EQ(std::count(same_deck.begin(), same_deck.end(), marker), 0);
        ASSERT_EQ(std::count(opposite_deck.begin(), opposite_deck.end(), marker), 1);
        ASSERT_EQ(opposite_deck.size(), same_deck.size() + 1);

        auto at = std::find(opposite_deck.begin(), opposite_deck.end(), marker);
        ASSERT_NE(at, opposite_deck.begin());
        EXPECT_EQ(*(at - 1), "* coupling");
        EXPECT_EQ(at[1].rfind("cc1 ", 0), 0u);
        std::vector<std::string> unmarked = opposite_deck;
        unmarked.erase(unmarked.begin() + (at - opposite_deck.begin()));
        EXPECT_EQ(unmarked, same_deck);

        // the run cache keys of one point differ between the two decks
        const std::vector<std::string> alters = {"alter @vagg[pwl] = [ 0 0 1e-9 1.8 ]"};
        EXPECT_NE(spice::run_key(spice::deck_digest(same_deck), alters, "ngspice-test"),
                  spice::run_key(spice::deck_digest(opposite_deck), alters, "ngspice-test"));
        EXPECT_EQ(spice::run_key(spice::deck_digest(same_deck), alters, "ngspice-test"),
                  spice::run_key(spice::deck_digest(spice::driver_deck(named)), alters, "ngspice-test"));
    }
    EXPECT_EQ(spice::direction_name(spice::Direction::same), "same");
    EXPECT_EQ(spice::direction_name(spice::Direction::opposite), "opposite");
}
