#include "views/opensta.h"
#include "views/sdf.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

using namespace xtalk::views;

namespace {

constexpr double kFemtosecond = 1e-15;

double ps(double value) { return value * 1e-12; }

std::string temporary_path(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / "xtalk_test_sdf";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

std::string write_text(const std::string& name, const std::string& text) {
    auto path = temporary_path(name);
    std::ofstream(path) << text;
    return path;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto place = text.find(from);
    if (place == std::string::npos) throw std::runtime_error("'" + from + "' is not in the SDF text");
    return text.replace(place, from.size(), to);
}

SdfHeader header(double time_unit = 1e-9) {
    SdfHeader header;
    header.design = "par_met1_s2_l400_a1";
    header.program = "xtalk sweep";
    header.version = "b65c45f";
    header.time_unit = time_unit;
    header.process = "tt";
    header.voltage = 1.8;
    header.temperature = 25.0;
    header.notes = {"aggressor slew 60 ps", "corner tt 1.8 V 25 C"};
    return header;
}

// Every one of the twelve values differs, and none sits on the 1 fs grid.
SdfNet net_v() {
    SdfNet net;
    net.net = "V";
    net.driver_instance = "drv_V";
    net.driver_cell = "sky130_fd_sc_hd__dfrtp_4";
    net.launch_pin = "CLK";
    net.output_pin = "Q";
    net.receiver_instance = "rcv_V";
    net.receiver_pin = "D";
    net.iopath.rise = {ps(300.1234567), ps(380.2345678), ps(540.3456789)};
    net.iopath.fall = {ps(290.4567891), ps(420.5678912), ps(500.6789123)};
    net.interconnect.rise = {ps(8.7891234), ps(10.8912345), ps(12.9123456)};
    net.interconnect.fall = {ps(-2.4123456), ps(11.1234567), ps(6.2345678)};
    return net;
}

SdfNet net_a1() {
    SdfNet net;
    net.net = "A1";
    net.driver_instance = "drv_A1";
    net.driver_cell = "sky130_fd_sc_hd__sdfxbp_1";
    net.launch_pin = "CLK";
    net.output_pin = "Q";
    net.receiver_instance = "rcv_A1";
    net.receiver_pin = "GATE";
    net.iopath.rise = {ps(410.1111111), ps(470.2222222), ps(610.3333333)};
    net.iopath.fall = {ps(450.4444444), ps(505.5555555), ps(590.6666666)};
    net.interconnect.rise = {ps(9.7777777), ps(13.8888888), ps(15.9999999)};
    net.interconnect.fall = {ps(7.1212121), ps(12.3434343), ps(14.5656565)};
    return net;
}

void expect_triple(const SdfTriple& read, const SdfTriple& written, const std::string& what) {
    EXPECT_NEAR(read.min, written.min, kFemtosecond) << what << " min";
    EXPECT_NEAR(read.typ, written.typ, kFemtosecond) << what << " typ";
    EXPECT_NEAR(read.max, written.max, kFemtosecond) << what << " max";
}

void expect_arc(const SdfArc& read, const SdfArc& written, const std::string& what) {
    expect_triple(read.rise, written.rise, what + " rise");
    expect_triple(read.fall, written.fall, what + " fall");
}

void expect_net(const SdfRead& read, const SdfNet& net) {
    const auto& path = read.iopath(net.driver_instance);
    EXPECT_EQ(path.cell_type, net.driver_cell);
    EXPECT_EQ(path.from_pin, net.launch_pin);
    EXPECT_EQ(path.posedge, net.launch_posedge);
    EXPECT_EQ(path.to_pin, net.output_pin);
    expect_arc(path.arc, net.iopath, net.net + " IOPATH");
    const auto& wire = read.interconnect(net.driver_instance + "/" + net.output_pin,
                                         net.receiver_instance + "/" + net.receiver_pin);
    expect_arc(wire.arc, net.interconnect, net.net + " INTERCONNECT");
}

template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

std::string sdf_path(const std::string& name, const std::vector<SdfNet>& nets, double time_unit = 1e-9) {
    auto path = temporary_path(name);
    write_sdf(path, header(time_unit), nets);
    return path;
}

const std::string fixture = std::string(XTALK_SOURCE_DIR) + "/tests/cases/sdf-opensta/par_met1_s2_l400_a1";
const std::string script = std::string(XTALK_SOURCE_DIR) + "/sta/read_sdf.tcl";

std::string liberty() {
    if (!std::getenv("PDK_ROOT")) throw std::runtime_error("PDK_ROOT is not set; this test needs the sky130 kit");
    return kit_liberty();
}

std::string joined(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

OpenStaSdfResult run_fixture(const std::string& sdf, const std::string& log) {
    return run_opensta_sdf(script, liberty(), fixture + ".v", "par_met1_s2_l400_a1", fixture + ".spef", sdf,
                           temporary_path(log));
}

}  // namespace

// writer and reader

TEST(Sdf, RoundTripKeepsEveryMember) {
    auto path = sdf_path("round_trip.sdf", {net_v(), net_a1()});
    auto read = read_sdf(path);

    EXPECT_EQ(read.header.design, "par_met1_s2_l400_a1");
    EXPECT_EQ(read.header.program, "xtalk sweep");
    EXPECT_EQ(read.header.version, "b65c45f");
    EXPECT_EQ(read.header.process, "tt");
    EXPECT_EQ(read.vendor, "xtalk");
    EXPECT_EQ(read.divider, "/");
    EXPECT_DOUBLE_EQ(read.header.voltage, 1.8);
    EXPECT_DOUBLE_EQ(read.header.temperature, 25.0);
    EXPECT_DOUBLE_EQ(read.header.time_unit, 1e-9);
    EXPECT_EQ(read.header.notes, header().notes);

    ASSERT_EQ(read.iopaths.size(), 2u);
    ASSERT_EQ(read.interconnects.size(), 2u);
    expect_net(read, net_v());
    expect_net(read, net_a1());
}

TEST(Sdf, ClockGateArcHasNoEdge) {
    SdfNet gate = net_a1();
    gate.driver_cell = "sky130_fd_sc_hd__dlclkp_1";
    gate.launch_posedge = false;
    gate.output_pin = "GCLK";
    auto text = sdf_text(header(), {gate});
    EXPECT_NE(text.find("(IOPATH CLK GCLK ("), std::string::npos) << text;

    auto read = read_sdf(write_text("gate.sdf", text));
    expect_net(read, gate);
}

TEST(Sdf, NegativeNetMemberIsWrittenAsItIs) {
    auto text = sdf_text(header(), {net_v()});
    EXPECT_NE(text.find("(-0.002412:0.011123:0.006235)"), std::string::npos) << text;

    auto read = read_sdf(write_text("negative.sdf", text));
    EXPECT_NEAR(read.interconnect("drv_V/Q", "rcv_V/D").arc.fall.min, ps(-2.4123456), kFemtosecond);
}

TEST(Sdf, TimescalesGiveTheSameSeconds) {
    auto nanoseconds = read_sdf(sdf_path("scale_1ns.sdf", {net_v(), net_a1()}, 1e-9));
    auto ten_picoseconds = read_sdf(sdf_path("scale_10ps.sdf", {net_v(), net_a1()}, 1e-11));
    EXPECT_DOUBLE_EQ(ten_picoseconds.header.time_unit, 1e-11);
    expect_net(ten_picoseconds, net_v());
    expect_net(ten_picoseconds, net_a1());
    for (const auto& net : {net_v(), net_a1()}) {
        expect_arc(ten_picoseconds.iopath(net.driver_instance).arc, nanoseconds.iopath(net.driver_instance).arc,
                   net.net + " IOPATH 10ps against 1ns");
    }

    // the unit apart from its number, as other tools write it
    auto text = sdf_text(header(1e-9), {net_v()});
    auto spaced = read_sdf(write_text("scale_spaced.sdf", replaced(text, "(TIMESCALE 1ns)", "(TIMESCALE 1.0 ns)")));
    EXPECT_DOUBLE_EQ(spaced.header.time_unit, 1e-9);
    expect_net(spaced, net_v());
}

TEST(Sdf, TimescaleFollowsTheTimeUnit) {
    EXPECT_NE(sdf_text(header(1e-10), {net_v()}).find("(TIMESCALE 100ps)"), std::string::npos);
    EXPECT_NE(sdf_text(header(1e-12), {net_v()}).find("(TIMESCALE 1ps)"), std::string::npos);
    EXPECT_NE(error_of([] { sdf_text(header(2e-9), {net_v()}); }), "");
}

// writer checks

TEST(SdfWriter, StageAtItsLimitsIsWritten) {
    SdfNet net = net_v();
    net.interconnect.rise.min = net.iopath.rise.typ + net.interconnect.rise.typ - net.iopath.rise.min;
    net.interconnect.fall.max = net.iopath.fall.typ + net.interconnect.fall.typ - net.iopath.fall.max;
    EXPECT_NO_THROW(sdf_text(header(), {net}));
}

TEST(SdfWriter, StageMinPastTypThrows) {
    SdfNet net = net_v();
    net.interconnect.rise.min =
        net.iopath.rise.typ + net.interconnect.rise.typ - net.iopath.rise.min + kFemtosecond;
    auto error = error_of([&] { sdf_text(header(), {net}); });
    EXPECT_NE(error.find("net V rise"), std::string::npos) << error;
}

TEST(SdfWriter, StageTypPastMaxThrows) {
    SdfNet net = net_v();
    net.interconnect.fall.max =
        net.iopath.fall.typ + net.interconnect.fall.typ - net.iopath.fall.max - kFemtosecond;
    auto error = error_of([&] { sdf_text(header(), {net}); });
    EXPECT_NE(error.find("net V fall"), std::string::npos) << error;
}

TEST(SdfWriter, NotANumberThrows) {
    SdfNet net = net_a1();
    net.interconnect.fall.typ = std::nan("");
    auto error = error_of([&] { sdf_text(header(), {net_v(), net}); });
    EXPECT_NE(error.find("net A1 fall"), std::string::npos) << error;
    EXPECT_NE(error.find("INTERCONNECT typ"), std::string::npos) << error;
}

TEST(SdfWriter, NoNetsThrows) { EXPECT_NE(error_of([] { sdf_text(header(), {}); }), ""); }

TEST(SdfWriter, NetTwiceThrows) {
    SdfNet again = net_a1();
    again.net = "V";
    auto error = error_of([&] { sdf_text(header(), {net_v(), again}); });
    EXPECT_NE(error.find("net V is given twice"), std::string::npos) << error;
}

TEST(SdfWriter, EmptyNameThrows) {
    SdfNet net = net_v();
    net.receiver_pin = "";
    auto error = error_of([&] { sdf_text(header(), {net}); });
    EXPECT_NE(error.find("receiver pin of net 'V'"), std::string::npos) << error;

    auto unnamed = header();
    unnamed.design = "";
    EXPECT_NE(error_of([&] { sdf_text(unnamed, {net_v()}); }), "");
}

TEST(SdfWriter, FailedWriteLeavesNoFile) {
    auto path = temporary_path("failed.sdf");
    std::filesystem::remove(path);
    EXPECT_THROW(write_sdf(path, header(), {}), std::runtime_error);
    EXPECT_FALSE(std::filesystem::exists(path));
}

// reader checks

TEST(SdfReader, MissingFileThrows) {
    auto path = temporary_path("absent.sdf");
    std::filesystem::remove(path);
    auto error = error_of([&] { read_sdf(path); });
    EXPECT_NE(error.find(path), std::string::npos) << error;
}

TEST(SdfReader, GarbledNumberThrows) {
    auto text = replaced(sdf_text(header(), {net_v()}), "0.300123", "0.30O123");
    auto error = error_of([&] { read_sdf(write_text("garbled_number.sdf", text)); });
    EXPECT_NE(error.find("0.30O123"), std::string::npos) << error;
}

TEST(SdfReader, GarbledKeywordThrows) {
    auto text = replaced(sdf_text(header(), {net_v()}), "(INTERCONNECT", "(INTERCONECT");
    auto error = error_of([&] { read_sdf(write_text("garbled_keyword.sdf", text)); });
    EXPECT_NE(error.find("INTERCONECT"), std::string::npos) << error;
}

TEST(SdfReader, TruncatedFileThrows) {
    auto text = sdf_text(header(), {net_v(), net_a1()});
    auto error = error_of([&] { read_sdf(write_text("truncated.sdf", text.substr(0, text.size() / 2))); });
    EXPECT_NE(error.find("truncated"), std::string::npos) << error;

    // one closing parenthesis short
    auto short_end = text.substr(0, text.rfind(')'));
    EXPECT_NE(error_of([&] { read_sdf(write_text("short_end.sdf", short_end)); }), "");
}

TEST(SdfReader, EmptyTripleMemberThrows) {
    auto text = replaced(sdf_text(header(), {net_v()}), "(0.300123:0.380235:", "(0.300123::");
    auto error = error_of([&] { read_sdf(write_text("empty_member.sdf", text)); });
    EXPECT_NE(error.find("empty member"), std::string::npos) << error;

    auto single = replaced(sdf_text(header(), {net_v()}), "(0.300123:0.380235:0.540346)", "(0.300123)");
    EXPECT_NE(error_of([&] { read_sdf(write_text("single_member.sdf", single)); }), "");
}

TEST(SdfReader, MissingInstanceAndInterconnectThrow) {
    auto read = read_sdf(sdf_path("lookups.sdf", {net_v()}));
    auto error = error_of([&] { read.iopath("drv_A1"); });
    EXPECT_NE(error.find("drv_A1"), std::string::npos) << error;
    error = error_of([&] { read.interconnect("drv_V/Q", "rcv_V/SCD"); });
    EXPECT_NE(error.find("rcv_V/SCD"), std::string::npos) << error;
}

TEST(SdfReader, DuplicatedIopathThrows) {
    auto text = sdf_text(header(), {net_v()});
    auto start = text.find("        (IOPATH");
    auto line = text.substr(start, text.find('\n', start) + 1 - start);
    text.insert(start, line);
    auto error = error_of([&] { read_sdf(write_text("twice_iopath.sdf", text)); });
    EXPECT_NE(error.find("second IOPATH for instance drv_V"), std::string::npos) << error;
}

TEST(SdfReader, DuplicatedInterconnectThrows) {
    auto text = sdf_text(header(), {net_v()});
    auto start = text.find("        (INTERCONNECT");
    auto line = text.substr(start, text.find('\n', start) + 1 - start);
    text.insert(start, line);
    auto error = error_of([&] { read_sdf(write_text("twice_interconnect.sdf", text)); });
    EXPECT_NE(error.find("second INTERCONNECT"), std::string::npos) << error;
}

// OpenSTA

TEST(SdfOpenSta, FixtureArcsAreAnnotated) {
    auto sdf = sdf_path("fixture.sdf", {net_v(), net_a1()});
    auto result = run_fixture(sdf, "fixture.log");

    EXPECT_EQ(result.exit_code, 0);
    EXPECT_TRUE(result.problems.empty()) << joined(result.problems);
    EXPECT_TRUE(result.annotated("delay", "drv_V/CLK", "drv_V/Q"));
    EXPECT_TRUE(result.annotated("net", "drv_V/Q", "rcv_V/D"));
    EXPECT_TRUE(result.annotated("delay", "drv_A1/CLK", "drv_A1/Q"));
    EXPECT_TRUE(result.annotated("net", "drv_A1/Q", "rcv_A1/GATE"));
    EXPECT_EQ(result.annotated_arcs.size(), 4u);
    EXPECT_TRUE(result.missing_arcs.empty()) << joined(result.missing_arcs);
    EXPECT_TRUE(result.value_mismatches.empty()) << joined(result.value_mismatches);
    EXPECT_TRUE(result.passed());
}

TEST(SdfOpenSta, TenPicosecondTimescaleReadsTheSame) {
    auto sdf = sdf_path("fixture_10ps.sdf", {net_v(), net_a1()}, 1e-11);
    auto result = run_fixture(sdf, "fixture_10ps.log");

    EXPECT_EQ(result.annotated_arcs.size(), 4u);
    EXPECT_TRUE(result.value_mismatches.empty()) << joined(result.value_mismatches);
    EXPECT_TRUE(result.passed()) << joined(result.problems) << joined(result.missing_arcs);
}

TEST(SdfOpenSta, UnknownPinFails) {
    SdfNet net = net_v();
    net.launch_pin = "CLK_X";
    auto sdf = sdf_path("unknown_pin.sdf", {net, net_a1()});
    auto result = run_fixture(sdf, "unknown_pin.log");

    // OpenSTA warns and leaves the arc unannotated
    EXPECT_FALSE(result.passed());
    ASSERT_FALSE(result.problems.empty());
    EXPECT_NE(result.problems[0].find("CLK_X"), std::string::npos) << result.problems[0];
    EXPECT_EQ(result.missing_arcs, std::vector<std::string>{"delay drv_V/CLK_X -> drv_V/Q"});
    EXPECT_TRUE(result.annotated("net", "drv_V/Q", "rcv_V/D"));
}

TEST(SdfOpenSta, UnreadableSdfThrows) {
    auto text = sdf_text(header(), {net_v()});
    auto sdf = write_text("unreadable.sdf", text.substr(0, text.size() / 2));
    EXPECT_THROW(run_fixture(sdf, "unreadable.log"), std::runtime_error);
}

TEST(SdfOpenSta, MissingStaThrows) {
    auto sdf = sdf_path("no_sta.sdf", {net_v()});
    auto kit = liberty();
    auto empty = temporary_path("empty_bin");
    std::filesystem::create_directories(empty);
    std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", empty.c_str(), 1);
    EXPECT_THROW(run_opensta_sdf(script, kit, fixture + ".v", "par_met1_s2_l400_a1", fixture + ".spef", sdf,
                                 temporary_path("no_sta.log")),
                 std::runtime_error);
    setenv("PATH", path.c_str(), 1);
}

// The log parser, fed by a stand-in sta that prints a prepared log.
class SdfStaLog : public ::testing::Test {
protected:
    void SetUp() override {
        // ctest runs the tests at once, so each has files of its own
        name_ = ::testing::UnitTest::GetInstance()->current_test_info()->name();
        folder_ = temporary_path("fake_bin_" + name_);
        std::filesystem::create_directories(folder_);
        write_text("fake_bin_" + name_ + "/sta", "#!/bin/sh\ncat \"$XTALK_FAKE_LOG\"\n");
        std::filesystem::permissions(folder_ + "/sta", std::filesystem::perms::owner_all);
        path_ = std::getenv("PATH") ? std::getenv("PATH") : "";
        setenv("PATH", (folder_ + ":" + path_).c_str(), 1);
        sdf_ = sdf_path("fake_" + name_ + ".sdf", {net_v()});
    }
    void TearDown() override {
        setenv("PATH", path_.c_str(), 1);
        unsetenv("XTALK_FAKE_LOG");
    }

    OpenStaSdfResult run(const std::string& log) {
        setenv("XTALK_FAKE_LOG", write_text("fake_" + name_ + "_input.log", log).c_str(), 1);
        return run_opensta_sdf(script, "lib", "v", "top", "spef", sdf_, temporary_path("fake_" + name_ + ".log"));
    }

    // net V's arcs with the values of net_v() in ps
    std::string clean() const {
        return "annotated_arc delay drv_V/CLK drv_V/Q\n"
               "annotated_value drv_V/CLK drv_V/Q delay_min_rise 300.123000\n"
               "annotated_value drv_V/CLK drv_V/Q delay_max_rise 540.346000\n"
               "annotated_value drv_V/CLK drv_V/Q delay_min_fall 290.457000\n"
               "annotated_value drv_V/CLK drv_V/Q delay_max_fall 500.679000\n"
               "annotated_arc net drv_V/Q rcv_V/D\n"
               "annotated_value drv_V/Q rcv_V/D delay_min_rise 8.789000\n"
               "annotated_value drv_V/Q rcv_V/D delay_max_rise 12.912000\n"
               "annotated_value drv_V/Q rcv_V/D delay_min_fall -2.412000\n"
               "annotated_value drv_V/Q rcv_V/D delay_max_fall 6.235000\n";
    }

    std::string name_, folder_, path_, sdf_;
};

TEST_F(SdfStaLog, CleanLogPasses) {
    auto result = run(clean() + "annotated_arcs listed 2 summary 2\n");
    EXPECT_TRUE(result.value_mismatches.empty()) << joined(result.value_mismatches);
    EXPECT_TRUE(result.passed());
}

TEST_F(SdfStaLog, NoListingThrows) {
    auto error = error_of([&] { run(clean()); });
    EXPECT_NE(error.find("no annotated-arc listing"), std::string::npos) << error;
}

TEST_F(SdfStaLog, UnparsedArcThrows) {
    EXPECT_THROW(run(clean() + "annotated_arc unparsed  timing check  drv_V/CLK -> drv_V/D\n"
                               "annotated_arcs listed 2 summary 3\n"),
                 std::runtime_error);
}

TEST_F(SdfStaLog, ListingCutShortThrows) {
    EXPECT_THROW(run(clean() + "annotated_arcs listed 2 summary 3\n"), std::runtime_error);
}

TEST_F(SdfStaLog, ValueOffByTwoFemtosecondsFails) {
    auto log = replaced(clean(), "delay_max_fall 6.235000", "delay_max_fall 6.237000");
    auto result = run(log + "annotated_arcs listed 2 summary 2\n");
    EXPECT_FALSE(result.passed());
    ASSERT_EQ(result.value_mismatches.size(), 1u) << joined(result.value_mismatches);
    EXPECT_NE(result.value_mismatches[0].find("drv_V/Q -> rcv_V/D delay_max_fall"), std::string::npos);
}

TEST_F(SdfStaLog, MinAndMaxSwappedFails) {
    auto log = replaced(clean(), "delay_min_rise 300.123000", "delay_min_rise 540.346000");
    log = replaced(log, "delay_max_rise 540.346000", "delay_max_rise 300.123000");
    auto result = run(log + "annotated_arcs listed 2 summary 2\n");
    EXPECT_EQ(result.value_mismatches.size(), 2u) << joined(result.value_mismatches);
    EXPECT_FALSE(result.passed());
}

TEST_F(SdfStaLog, MissingArcFails) {
    auto log = clean();
    log = log.substr(0, log.find("annotated_arc net"));
    auto result = run(log + "annotated_arcs listed 1 summary 1\n");
    EXPECT_EQ(result.missing_arcs, std::vector<std::string>{"net drv_V/Q -> rcv_V/D"});
    EXPECT_FALSE(result.passed());
}

TEST_F(SdfStaLog, WarningFails) {
    auto result = run("Warning 194: fake.sdf line 18, instance drv_V port QX not found.\n" + clean() +
                      "annotated_arcs listed 2 summary 2\n");
    EXPECT_EQ(result.problems.size(), 1u);
    EXPECT_FALSE(result.passed());
}
