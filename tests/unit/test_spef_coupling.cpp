#include "views/spef_coupling.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

using namespace xtalk::views;

namespace {

std::string temporary_path(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / "xtalk_test_spef_coupling";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

template <typename Call>
void expect_failure_naming(Call call, const std::vector<std::string>& needles) {
    try {
        call();
        ADD_FAILURE() << "no exception, expected one naming " << needles.front();
    } catch (const std::runtime_error& error) {
        for (const auto& needle : needles)
            EXPECT_NE(std::string(error.what()).find(needle), std::string::npos) << error.what();
    }
}

// V and A with three wire nodes each and ground caps only, in pF
SpefDesign two_nets() {
    SpefDesign design;
    design.design = "pair";
    design.version = "1";
    for (const std::string name : {"V", "A"}) {
        SpefNet net;
        net.name = name;
        net.connections = {{"drv_" + name + ":Q", 'O'}, {"rcv_" + name + ":D", 'I'}};
        std::vector<double> ground = name == "V" ? std::vector<double>{1.25e-3, 2.5e-3, 1.125e-3}
                                                 : std::vector<double>{0.75e-3, 1.5e-3, 0.6e-3};
        for (int k = 0; k < 3; ++k) net.caps.push_back({name + ":" + std::to_string(k + 1), "", ground[k]});
        std::vector<std::string> chain{"drv_" + name + ":Q", name + ":1", name + ":2", name + ":3", "rcv_" + name + ":D"};
        for (std::size_t i = 0; i + 1 < chain.size(); ++i) net.resistors.push_back({chain[i], chain[i + 1], 2.0});
        design.nets.push_back(net);
    }
    return design;
}

SpefNet& net_of(SpefDesign& design, const std::string& name) {
    for (auto& net : design.nets)
        if (net.name == name) return net;
    throw std::runtime_error("no net " + name);
}

double ground(const SpefNet& net) {
    double sum = 0.0;
    for (const auto& cap : net.caps)
        if (cap.other.empty()) sum += cap.value;
    return sum;
}

double total(const SpefNet& net) {
    double sum = 0.0;
    for (const auto& cap : net.caps) sum += cap.value;
    return sum;
}

std::map<std::pair<std::string, std::string>, double> coupling(const SpefNet& net) {
    std::map<std::pair<std::string, std::string>, double> caps;
    for (const auto& cap : net.caps)
        if (!cap.other.empty()) caps[{cap.node, cap.other}] += cap.value;
    return caps;
}

bool near(double a, double b, double relative) {
    return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

}  // namespace

TEST(SpefReciprocal, MeanOfTwoUnequalSidesInBothOrders) {
    for (const auto& [from_v, from_a] : {std::pair{0.4e-3, 0.6e-3}, std::pair{0.6e-3, 0.4e-3}}) {
        SpefDesign design = two_nets();
        net_of(design, "V").caps.push_back({"V:2", "A:2", from_v});
        net_of(design, "A").caps.push_back({"A:2", "V:2", from_a});
        SpefDesign before = design;

        auto shifts = make_reciprocal(design);
        ASSERT_EQ(shifts.size(), 2u);
        EXPECT_EQ(shifts[0].net, "V");
        EXPECT_NEAR(shifts[0].difference, 0.5e-3 - from_v, 1e-18);
        EXPECT_NEAR(shifts[1].difference, 0.5e-3 - from_a, 1e-18);

        auto v = coupling(net_of(design, "V"));
        auto a = coupling(net_of(design, "A"));
        ASSERT_EQ(v.size(), 1u);
        ASSERT_EQ(a.size(), 1u);
        EXPECT_DOUBLE_EQ(v.at({"V:2", "A:2"}), 0.5e-3);
        EXPECT_EQ(v.at({"V:2", "A:2"}), a.at({"A:2", "V:2"}));

        // each ground moves by its own difference, and no total moves
        for (const std::string name : {"V", "A"}) {
            double own = name == "V" ? from_v : from_a;
            EXPECT_NEAR(ground(net_of(design, name)), ground(net_of(before, name)) - (0.5e-3 - own), 1e-15) << name;
            EXPECT_TRUE(near(total(net_of(design, name)), total(net_of(before, name)), 1e-12)) << name;
        }
    }
}

// the crossing just past a wire's end, seen from V only and placed at V's receiver pin
TEST(SpefReciprocal, OneSidedCapBecomesTwoSidedAtHalf) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"rcv_V:D", "A:1", 0.6e-3});
    SpefDesign before = design;

    auto shifts = make_reciprocal(design);
    EXPECT_NEAR(shifts[0].difference, -0.3e-3, 1e-18);
    EXPECT_NEAR(shifts[1].difference, 0.3e-3, 1e-18);
    EXPECT_DOUBLE_EQ(coupling(net_of(design, "V")).at({"rcv_V:D", "A:1"}), 0.3e-3);
    EXPECT_DOUBLE_EQ(coupling(net_of(design, "A")).at({"A:1", "rcv_V:D"}), 0.3e-3);

    // V's ground grows and A's shrinks by the half, each node in proportion
    for (const auto& [name, moved] : {std::pair{"V", 0.3e-3}, std::pair{"A", -0.3e-3}}) {
        const SpefNet& after = net_of(design, name);
        const SpefNet& was = net_of(before, name);
        double ratio = (ground(was) + moved) / ground(was);
        EXPECT_NEAR(ground(after), ground(was) + moved, 1e-15) << name;
        for (std::size_t k = 0; k < 3; ++k) EXPECT_NEAR(after.caps[k].value, was.caps[k].value * ratio, 1e-18);
        EXPECT_TRUE(near(total(after), total(was), 1e-12)) << name;
    }

    auto path = temporary_path("half.spef");
    write_spef(design, path);
    SpefCheck check = check_spef(path);
    EXPECT_TRUE(check.passed());
    EXPECT_EQ(check.coupling_pairs, 1);
}

// pairs placed at different nodes by the two views stay apart, each in both nets
TEST(SpefReciprocal, PairsAtDifferentNodesEachBecomeTwoSided) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"V:1", "A:1", 0.4e-3});
    net_of(design, "A").caps.push_back({"A:1", "V:2", 0.4e-3});
    make_reciprocal(design);
    auto v = coupling(net_of(design, "V"));
    auto a = coupling(net_of(design, "A"));
    EXPECT_DOUBLE_EQ(v.at({"V:1", "A:1"}), 0.2e-3);
    EXPECT_DOUBLE_EQ(v.at({"V:2", "A:1"}), 0.2e-3);
    EXPECT_DOUBLE_EQ(a.at({"A:1", "V:1"}), 0.2e-3);
    EXPECT_DOUBLE_EQ(a.at({"A:1", "V:2"}), 0.2e-3);
}

TEST(SpefReciprocal, TotalsUnchangedToRoundOffOnManyCaps) {
    SpefDesign design = two_nets();
    for (int k = 1; k <= 3; ++k)
        for (int j = 1; j <= 3; ++j) {
            std::string v = "V:" + std::to_string(k), a = "A:" + std::to_string(j);
            net_of(design, "V").caps.push_back({v, a, 1e-5 * (3 * k + j)});
            if ((k + j) % 3) net_of(design, "A").caps.push_back({a, v, 1.7e-5 * (k + 2 * j)});
        }
    SpefDesign before = design;
    make_reciprocal(design);
    for (const std::string name : {"V", "A"})
        EXPECT_TRUE(near(total(net_of(design, name)), total(net_of(before, name)), 1e-14)) << name;

    auto path = temporary_path("many.spef");
    write_spef(design, path);
    SpefCheck check = check_spef(path);
    EXPECT_TRUE(check.passed()) << describe(check).size();
    EXPECT_EQ(check.coupling_pairs, 9);
}

TEST(SpefReciprocal, AlreadyReciprocalDesignIsUnchanged) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"V:3", "A:3", 0.37e-3});
    net_of(design, "A").caps.push_back({"A:3", "V:3", 0.37e-3});
    SpefDesign before = design;
    make_reciprocal(design);
    for (std::size_t n = 0; n < 2; ++n) {
        ASSERT_EQ(design.nets[n].caps.size(), before.nets[n].caps.size());
        for (std::size_t k = 0; k < design.nets[n].caps.size(); ++k)
            EXPECT_EQ(design.nets[n].caps[k].value, before.nets[n].caps[k].value);
    }
}

// A's ground is 0.25 pF; a one-sided cap of 0.5 pF takes exactly all of it
TEST(SpefReciprocal, GroundThatWouldGoNegativeFailsWithTheFigures) {
    auto design_with = [](double cap) {
        SpefDesign design = two_nets();
        net_of(design, "A").caps = {{"A:1", "", 0.125}, {"A:2", "", 0.125}};
        net_of(design, "V").caps.push_back({"V:1", "A:1", cap});
        return design;
    };

    SpefDesign limit = design_with(0.5);
    ASSERT_NO_THROW(make_reciprocal(limit));
    EXPECT_EQ(ground(net_of(limit, "A")), 0.0);

    SpefDesign past = design_with(0.5 * (1.0 + 1e-12));
    EXPECT_THROW(make_reciprocal(past), std::runtime_error);

    SpefDesign failing = design_with(0.51);
    SpefDesign untouched = failing;
    expect_failure_naming([&] { make_reciprocal(failing); }, {"case pair", "net A", "ground 250 fF", "255 fF"});
    EXPECT_EQ(failing.nets[0].caps.size(), untouched.nets[0].caps.size());
}

// a net with no ground cap cannot take the difference, whichever its sign
TEST(SpefReciprocal, NetWithoutGroundFails) {
    for (double cap : {0.2e-3, -0.2e-3}) {
        SpefDesign design = two_nets();
        net_of(design, "A").caps.clear();
        if (cap > 0.0)
            net_of(design, "V").caps.push_back({"V:1", "A:1", cap});
        else
            net_of(design, "A").caps.push_back({"A:1", "V:1", -cap});
        expect_failure_naming([&] { make_reciprocal(design); }, {"net A", "0.1 fF"});
    }
}

TEST(SpefCheck, UnknownCapUnitFails) {
    auto path = temporary_path("unit.spef");
    write_text(path, "*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 NF\n*NAME_MAP\n*1 V\n"
                     "*D_NET *1 0.3\n*CONN\n*CAP\n1 *1:1 0.3\n*RES\n*END\n");
    expect_failure_naming([&] { check_spef(path); }, {"*C_UNIT"});
}

TEST(SpefReciprocal, CapToNoNetFails) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"V:1", "B:1", 0.1e-3});
    expect_failure_naming([&] { make_reciprocal(design); }, {"B:1"});
}

TEST(SpefCheck, OneSidedCapFails) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"rcv_V:D", "A:1", 0.6e-3});
    auto path = temporary_path("one_sided.spef");
    write_spef(design, path);

    SpefCheck check = check_spef(path);
    EXPECT_FALSE(check.passed());
    ASSERT_EQ(check.one_sided.size(), 1u);
    EXPECT_EQ(check.unreciprocal(), 1);
    EXPECT_EQ(check.one_sided[0].net, "V");
    EXPECT_EQ(check.one_sided[0].node, "rcv_V:D");
    EXPECT_EQ(check.one_sided[0].other_net, "A");
    auto lines = describe(check);
    ASSERT_EQ(lines.size(), 1u);
    EXPECT_EQ(lines[0], "one-sided: rcv_V:D to A:1, 0.6 fF under V, none under A");
}

// 2e-9 apart fails and 0.5e-9 apart passes, with either net holding the larger
TEST(SpefCheck, UnequalValuesFailInBothOrders) {
    for (bool v_larger : {true, false})
        for (const auto& [apart, fails] : {std::pair{2e-9, true}, std::pair{0.5e-9, false}}) {
            SpefDesign design = two_nets();
            double larger = 0.4e-3 * (1.0 + apart), smaller = 0.4e-3;
            net_of(design, "V").caps.push_back({"V:2", "A:2", v_larger ? larger : smaller});
            net_of(design, "A").caps.push_back({"A:2", "V:2", v_larger ? smaller : larger});
            auto path = temporary_path("unequal.spef");
            write_spef(design, path);
            SpefCheck check = check_spef(path);
            EXPECT_EQ(check.unequal.size(), fails ? 1u : 0u) << v_larger << " " << apart;
            EXPECT_EQ(check.passed(), !fails);
            EXPECT_TRUE(check.one_sided.empty());
        }
}

TEST(SpefCheck, TotalThatIsNotItsCapsSumFails) {
    SpefDesign design = two_nets();
    auto path = temporary_path("total.spef");
    write_spef(design, path);
    auto text = read_text(path);
    auto line = text.find("*D_NET *2 ");
    ASSERT_NE(line, std::string::npos);
    auto end = text.find('\n', line);
    text.replace(line, end - line, "*D_NET *2 0.00286");
    write_text(path, text);

    SpefCheck check = check_spef(path);
    ASSERT_EQ(check.totals.size(), 1u);
    EXPECT_EQ(check.totals[0].net, "A");
    EXPECT_FALSE(check.passed());
}

TEST(SpefCheck, GarbledOrTruncatedFileFails) {
    SpefDesign design = two_nets();
    net_of(design, "V").caps.push_back({"V:2", "A:2", 0.4e-3});
    net_of(design, "A").caps.push_back({"A:2", "V:2", 0.4e-3});
    auto path = temporary_path("whole.spef");
    write_spef(design, path);
    auto text = read_text(path);
    ASSERT_TRUE(check_spef(path).passed());

    // a cap value that is not a number
    auto garbled = temporary_path("garbled.spef");
    auto value = text.find(" 0.0004\n");
    ASSERT_NE(value, std::string::npos);
    write_text(garbled, text.substr(0, value) + " 0.0004x" + text.substr(value + 7));
    expect_failure_naming([&] { check_spef(garbled); }, {garbled + ":", "cap entry"});

    // cut inside the second net
    auto inside = temporary_path("inside.spef");
    write_text(inside, text.substr(0, text.rfind("*RES")));
    expect_failure_naming([&] { check_spef(inside); }, {inside, "no *END"});

    // cut after the first net, whose coupling then goes to no net in the file
    auto between = temporary_path("between.spef");
    auto first_end = text.find("*END\n");
    write_text(between, text.substr(0, first_end + 5));
    expect_failure_naming([&] { check_spef(between); }, {between, "A:2"});

    // the header alone, and nothing at all
    auto header = temporary_path("header.spef");
    write_text(header, text.substr(0, text.find("*D_NET")));
    expect_failure_naming([&] { check_spef(header); }, {header, "no *D_NET"});
    auto empty = temporary_path("empty.spef");
    write_text(empty, "");
    expect_failure_naming([&] { check_spef(empty); }, {empty, "no *C_UNIT"});

    auto absent = temporary_path("absent.spef");
    std::filesystem::remove(absent);
    expect_failure_naming([&] { check_spef(absent); }, {absent});
}

TEST(SpefCheck, NodeListedUnderTheWrongNetFails) {
    auto path = temporary_path("wrong_net.spef");
    write_text(path,
               "*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n*NAME_MAP\n*1 V\n*2 A\n"
               "*D_NET *1 0.3\n*CONN\n*CAP\n1 *2:1 *1:1 0.3\n*RES\n*END\n"
               "*D_NET *2 0.3\n*CONN\n*CAP\n1 *1:1 *2:1 0.3\n*RES\n*END\n");
    expect_failure_naming([&] { check_spef(path); }, {"A:1", "net V"});
}
