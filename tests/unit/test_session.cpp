#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "spice/session.h"

using namespace xtalk::spice;

namespace {

const double kVdd = 1.8;

std::string number(double value) {
    std::ostringstream stream;
    stream.precision(12);
    stream << value;
    return stream.str();
}

// Ramp from 0 to vdd starting at 1 ns whose 20-80% time is the given slew
std::string ramp_points(double slew) {
    const double start = 1e-9;
    return "0 0 " + number(start) + " 0 " + number(start + slew / 0.6) + " " + number(kVdd);
}

std::vector<std::string> rc_deck(double slew, const std::string& tran = ".tran 1p 10n") {
    return {"rc step", "vin in 0 pwl(" + ramp_points(slew) + ")", "r1 in out 1k", "c1 out 0 1p", tran, ".end"};
}

// First crossing of a level in the given direction, linear between points
double crossing(const Waveform& waveform, double level, bool rising) {
    for (std::size_t index = 0; index + 1 < waveform.time.size(); ++index) {
        const double before = waveform.value[index] - level;
        const double after = waveform.value[index + 1] - level;
        const bool crosses = rising ? (before < 0.0 && after >= 0.0) : (before > 0.0 && after <= 0.0);
        if (crosses) {
            const double fraction = before / (before - after);
            return waveform.time[index] + fraction * (waveform.time[index + 1] - waveform.time[index]);
        }
    }
    throw std::runtime_error("waveform never crosses " + number(level) + " V");
}

double slew_20_80(const Waveform& waveform) {
    return crossing(waveform, 0.8 * kVdd, true) - crossing(waveform, 0.2 * kVdd, true);
}

double resident_megabytes() {
    std::ifstream status("/proc/self/status");
    std::string line;
    while (std::getline(status, line)) {
        if (line.rfind("VmRSS:", 0) == 0) return std::stod(line.substr(6)) / 1024.0;
    }
    throw std::runtime_error("no VmRSS in /proc/self/status");
}

bool any_line(const std::vector<std::string>& lines, const std::string& text) {
    for (const std::string& line : lines) {
        if (line.find(text) != std::string::npos) return true;
    }
    return false;
}

}  // namespace

TEST(Session, RcDeckRuns) {
    Session session;
    session.load(rc_deck(60e-12));
    EXPECT_TRUE(any_line(session.output(), "Circuit: rc step"));
    session.run(10e-9);

    const Waveform out = session.vector("v(out)");
    ASSERT_GT(out.time.size(), 100u);
    EXPECT_EQ(out.time.front(), 0.0);
    for (std::size_t index = 1; index < out.time.size(); ++index) {
        ASSERT_GT(out.time[index], out.time[index - 1]) << "at point " << index;
    }
    EXPECT_NEAR(out.time.back(), 10e-9, 1e-9 * 10e-9);
    EXPECT_NEAR(out.value.back(), kVdd, 1e-3);

    const std::string version = Session::version();
    EXPECT_NE(version.find("ngspice-"), std::string::npos) << version;
    std::cout << "version: " << version << "\n";
}

TEST(Session, VectorNeedsGoodRun) {
    Session session;
    session.load(rc_deck(60e-12));
    EXPECT_THROW(session.vector("v(out)"), std::logic_error);
    session.run(10e-9);
    EXPECT_THROW(session.vector("v(nowhere)"), std::runtime_error);
    EXPECT_NO_THROW(session.vector("v(out)"));
    session.destroy_plots();
    EXPECT_THROW(session.vector("v(out)"), std::logic_error);
}

// A slew is the 20-80% time, so the ramp runs for slew / 0.6 from 0 to vdd
TEST(Session, AlterSetsRampSlew) {
    Session session;
    session.load(rc_deck(60e-12));
    session.run(10e-9);
    const double first = slew_20_80(session.vector("v(in)"));
    const double first_out = crossing(session.vector("v(out)"), 0.5 * kVdd, true);

    session.command("alter @vin[pwl] = [ " + ramp_points(150e-12) + " ]");
    session.run(10e-9);
    const double second = slew_20_80(session.vector("v(in)"));
    const double second_out = crossing(session.vector("v(out)"), 0.5 * kVdd, true);

    std::cout << "20-80% of the source: " << first * 1e12 << " ps asked 60 ps (off by " << (first - 60e-12) * 1e15
              << " fs), " << second * 1e12 << " ps asked 150 ps (off by " << (second - 150e-12) * 1e15
              << " fs); v(out) 50% at " << first_out * 1e9 << " ns and " << second_out * 1e9 << " ns\n";
    EXPECT_NEAR(first, 60e-12, 0.1e-12);
    EXPECT_NEAR(second, 150e-12, 0.1e-12);
    EXPECT_GT(second_out - first_out, 30e-12);
}

TEST(Session, UnknownModelFailsOnLoad) {
    Session session;
    try {
        session.load({"unknown model", "vin in 0 1", "q1 in out 0 nomodel", "r1 out 0 1k", ".tran 1p 1n", ".end"});
        FAIL() << "a deck with an unknown model loaded";
    } catch (const RunFailed& failure) {
        EXPECT_TRUE(any_line(failure.lines(), "Error on line")) << failure.what();
    }
    try {
        session.load({"unknown subcircuit", "vin in 0 1", "x1 in out nosub", "r1 out 0 1k", ".tran 1p 1n", ".end"});
        FAIL() << "a deck with an unknown subcircuit loaded";
    } catch (const RunFailed& failure) {
        EXPECT_TRUE(any_line(failure.lines(), "unknown subckt")) << failure.what();
    }

    // the session still loads and runs a good deck afterwards
    session.load(rc_deck(60e-12));
    session.run(10e-9);
}

TEST(Session, GarbledDeckFails) {
    Session session;
    EXPECT_THROW(session.load({}), std::invalid_argument);
    EXPECT_THROW(session.load({"no end", "r1 a 0 1k"}), std::invalid_argument);
    EXPECT_THROW(session.load({"early end", "r1 a 0 1k", ".end", "r2 a 0 1k", ".end"}), std::invalid_argument);
    EXPECT_THROW(session.load({"two lines", "r1 a 0 1k\nr2 a 0 1k", ".end"}), std::invalid_argument);

    // a deck with no analysis loads, and its run makes no plot
    session.load({"no analysis", "r1 a 0 1k", ".end"});
    EXPECT_THROW(session.run(1e-9), RunFailed);
    EXPECT_THROW(session.vector("v(a)"), std::logic_error);
}

TEST(Session, UnknownCommandFails) {
    Session session;
    session.load(rc_deck(60e-12));
    EXPECT_THROW(session.command("nonsense_command 3"), RunFailed);
    EXPECT_THROW(session.command("alter @vnone[pwl] = [ 0 0 1n 1 ]"), RunFailed);
    EXPECT_THROW(session.run(0.0), std::invalid_argument);
    EXPECT_THROW(session.run(-1e-9), std::invalid_argument);
}

// The B source draws 2 mA once v(a) passes 0.9 V, and no node voltage fits
// the 1k resistor once vin passes 0.9 V, so Newton fails at 0.5 ns and the
// step shrinks to nothing.
TEST(Session, TimestepTooSmallFails) {
    Session session;
    session.load({"no solution past 0.9 V", "vin in 0 pwl(0 0 1n 1.8)", "r1 in a 1k",
                  "b1 a 0 i = v(a) > 0.9 ? 2m : 0", ".tran 1p 2n", ".end"});
    try {
        session.run(2e-9);
        FAIL() << "a run that stopped converging passed";
    } catch (const RunFailed& failure) {
        EXPECT_TRUE(any_line(failure.lines(), "Timestep too small")) << failure.what();
        EXPECT_TRUE(any_line(failure.lines(), "simulation(s) aborted")) << failure.what();
    }
    EXPECT_THROW(session.vector("v(a)"), std::logic_error);
}

// The deck's own breakpoint halts the transient at 5 ns, and ngspice reports
// the halt without an error line.
TEST(Session, PlotShortOfStopFails) {
    Session session;
    std::vector<std::string> deck = rc_deck(60e-12);
    deck.insert(deck.end() - 1, {".control", "stop when time > 5n", ".endc"});
    session.load(deck);
    try {
        session.run(10e-9);
        FAIL() << "a run halted at 5 ns passed";
    } catch (const RunFailed& failure) {
        EXPECT_NE(std::string(failure.what()).find("short of the stop time"), std::string::npos) << failure.what();
        for (const std::string& line : failure.lines()) EXPECT_FALSE(failure_line(line)) << line;
    }
    EXPECT_THROW(session.vector("v(out)"), std::logic_error);
}

// The transient ends at 10 ns, and the check allows 1e-9 of the stop time
TEST(Session, StopTimeLimit) {
    Session session;
    session.load(rc_deck(60e-12));
    EXPECT_THROW(session.run(10e-9 * (1.0 + 2e-9)), RunFailed);
    EXPECT_NO_THROW(session.run(10e-9 * (1.0 + 0.5e-9)));
    EXPECT_NO_THROW(session.run(10e-9));
}

TEST(Session, FailureLines) {
    EXPECT_TRUE(failure_line("stderr Error on line 3 or its substitute:"));
    EXPECT_TRUE(failure_line("stderr Error: circuit not parsed."));
    EXPECT_TRUE(failure_line("Error: no such device or model name vnone"));
    EXPECT_TRUE(failure_line("stdout error: the matrix is singular"));
    EXPECT_TRUE(failure_line("stderr MIF-ERROR - model: d_dff, instance: a1"));
    EXPECT_TRUE(failure_line("stderr nonsense_command: no such command available in ngspice"));
    EXPECT_TRUE(failure_line(
        "stderr doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.25e-24: trouble with node \"a\""));
    EXPECT_TRUE(failure_line("stderr Timestep too small"));
    EXPECT_TRUE(failure_line("stderr run simulation(s) aborted"));
    EXPECT_TRUE(failure_line("stderr doAnalyses: iteration limit reached, aborted"));

    EXPECT_FALSE(failure_line("stdout Circuit: rc step"));
    EXPECT_FALSE(failure_line("stderr Warning: vector tran1.v(nowhere) not or not yet available!"));
    EXPECT_FALSE(failure_line("stderr doAnalyses: pause requested"));
    EXPECT_FALSE(failure_line("stderr run simulation interrupted"));
    EXPECT_FALSE(failure_line(" Reference value :  2.93853e-11"));
    EXPECT_FALSE(failure_line("stdout No. of Data Rows : 10014"));
    EXPECT_FALSE(failure_line("stderr "));
    EXPECT_FALSE(failure_line(""));
}

// Each plot of this deck holds about 10,000 points of four vectors
TEST(Session, MemoryFlatWithDestroy) {
    Session session;
    session.load(rc_deck(60e-12));
    for (int warm = 0; warm < 3; ++warm) {
        session.run(10e-9);
        session.destroy_plots();
    }

    const double first = resident_megabytes();
    for (int run = 0; run < 60; ++run) {
        session.run(10e-9);
        session.destroy_plots();
    }
    const double destroyed = resident_megabytes();

    for (int run = 0; run < 60; ++run) session.run(10e-9);
    const double kept = resident_megabytes();

    std::cout << "VmRSS: " << first << " MB before, " << destroyed << " MB after 60 runs with destroy, " << kept
              << " MB after 60 more without\n";
    EXPECT_LT(destroyed - first, 1.0);
    EXPECT_GT(kept - destroyed, 10.0);
}

TEST(Session, StatusReachesHandler) {
    Session session;
    int calls = 0;
    std::string last;
    session.on_status = [&](const std::string& status, int percent) {
        ++calls;
        last = status + " at " + std::to_string(percent) + "%";
    };
    session.load(rc_deck(60e-12));
    session.run(10e-9);
    std::cout << "status calls: " << calls << ", last " << last << "\n";
    EXPECT_GE(calls, 1);
}

TEST(Session, SecondSessionThrows) {
    {
        Session first;
        EXPECT_THROW(Session second, std::logic_error);
        first.load(rc_deck(60e-12));
        first.run(10e-9);
    }

    // once the first is gone, a new one starts clean
    Session next;
    next.load(rc_deck(60e-12));
    next.run(10e-9);
    EXPECT_NEAR(next.vector("v(out)").value.back(), kVdd, 1e-3);
}

// A 400 um met1 line at 0.14 um width, 0.125 ohm/sq from the kit LEF and
// 0.17 fF/um, in ten pi sections behind a 1k driver
TEST(Session, ElmoreDelayOfLadder) {
    const int sections = 10;
    const double length = 400.0;
    const double line_resistance = 0.125 * length / 0.14;
    const double line_capacitance = 0.17e-15 * length;
    const double driver = 1000.0;
    const double section_resistance = line_resistance / sections;
    const double section_capacitance = line_capacitance / sections;

    std::vector<std::string> deck = {"elmore ladder", "vin src 0 pwl(0 0 10p 0 10.01p " + number(kVdd) + ")",
                                     "rdriver src n0 " + number(driver)};
    std::vector<double> node_capacitance(sections + 1, section_capacitance);
    node_capacitance.front() = node_capacitance.back() = section_capacitance / 2.0;
    for (int node = 1; node <= sections; ++node) {
        deck.push_back("r" + std::to_string(node) + " n" + std::to_string(node - 1) + " n" + std::to_string(node) +
                       " " + number(section_resistance));
    }
    for (int node = 0; node <= sections; ++node) {
        deck.push_back("c" + std::to_string(node) + " n" + std::to_string(node) + " 0 " +
                       number(node_capacitance[node]));
    }
    deck.push_back(".tran 0.1p 600p 0 0.1p");
    deck.push_back(".end");

    double elmore = 0.0;
    for (int node = 0; node <= sections; ++node) {
        elmore += node_capacitance[node] * (driver + node * section_resistance);
    }

    Session session;
    session.load(deck);
    session.run(600e-12);
    const double delay = crossing(session.vector("v(n10)"), 0.5 * kVdd, true) -
                         crossing(session.vector("v(src)"), 0.5 * kVdd, true);
    const double predicted = std::log(2.0) * elmore;

    std::cout << "line " << line_resistance << " ohm, " << line_capacitance * 1e15 << " fF; far-end 50% delay "
              << delay * 1e12 << " ps against ln(2) x Elmore " << predicted * 1e12 << " ps (ratio "
              << delay / predicted << ")\n";
    EXPECT_NEAR(delay / predicted, 1.0, 0.15);
}
