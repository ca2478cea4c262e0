#include <gtest/gtest.h>

#include "bench/magic_reference.h"
#include "reference/worker.h"

using namespace xtalk;

TEST(MagicReference, VersionJustBeforeAndAtTheHalvedSidewall) {
    EXPECT_NO_THROW(bench::check_magic_version("8.3.629"));
    EXPECT_NO_THROW(bench::check_magic_version("8.3.678"));
    EXPECT_NO_THROW(bench::check_magic_version("8.2.999"));
    EXPECT_THROW(bench::check_magic_version("8.3.679"), std::runtime_error);
    EXPECT_THROW(bench::check_magic_version("8.4.0"), std::runtime_error);
    EXPECT_THROW(bench::check_magic_version("9.0.1"), std::runtime_error);
    EXPECT_THROW(bench::check_magic_version("8.3"), std::runtime_error);
    EXPECT_THROW(bench::check_magic_version("magic"), std::runtime_error);
}

TEST(MagicReference, ClockSlewIsReadOnce) {
    views::SdfRead sdf;
    sdf.header.design = "case";
    sdf.header.notes = {"aggressor slew 60 ps, the fastest swept",
                        "clock slew 100 ps (20-80%) at the launch pin, a linear ramp (the kit Liberty's driver waveform)"};
    EXPECT_NEAR(bench::stated_clock_slew(sdf), 100e-12, 1e-24);
    sdf.header.notes = {"aggressor slew 60 ps"};
    EXPECT_THROW(bench::stated_clock_slew(sdf), std::runtime_error);
    sdf.header.notes = {"clock slew 100 ps", "clock slew 120 ps"};
    EXPECT_THROW(bench::stated_clock_slew(sdf), std::runtime_error);
}

namespace {

reference::Task launch_task() {
    reference::Task task;
    task.deck = "/tmp/deck-rise.sp";
    task.liberty = "/tmp/tt.lib";
    task.cache = "/tmp/cache";
    task.cell = "dfrtp_4";
    task.launch = reference::Launch::rise;
    task.clock_slew = 0.1e-9;
    task.launch_time = 4.6e-9;
    task.stop = 6.1e-9;
    task.clock = "v(clock)";
    task.victim_driver = "v(m_v_drv)";
    task.victim_receiver = "v(m_v_rcv)";
    task.aggressor_near = "v(m_a1_drv)";
    task.slew = 60e-12;
    task.window_first = -0.5e-9;
    task.window_last = 0.5e-9;
    return task;
}

}  // namespace

TEST(ReferenceWorker, TaskAndResultRoundTrip) {
    reference::Task back = reference::task_from_json(reference::task_json(launch_task()));
    EXPECT_EQ(back.launch, reference::Launch::rise);
    EXPECT_DOUBLE_EQ(back.window_last, 0.5e-9);
    EXPECT_EQ(back.count, 11);

    reference::Result result;
    result.launch = reference::Launch::fall;
    result.quiet_stage = 430e-12;
    result.same = {-0.17e-9, 300e-12, 302e-12};
    result.opposite = {0.03e-9, 506e-12, 471e-12};
    result.same_runs = {result.same};
    reference::Result read = reference::result_from_json(reference::result_json(result));
    EXPECT_EQ(read.launch, reference::Launch::fall);
    EXPECT_DOUBLE_EQ(read.opposite.delay, 506e-12);
    EXPECT_DOUBLE_EQ(read.same.driver, 302e-12);
    EXPECT_EQ(read.same_runs.size(), 1u);
}

TEST(ReferenceWorker, GarbledTasksFail) {
    nlohmann::json json = reference::task_json(launch_task());
    json["launch"] = "sideways";
    EXPECT_THROW(reference::task_from_json(json), std::runtime_error);
    json = reference::task_json(launch_task());
    json["cell"] = "nokit_1";
    EXPECT_ANY_THROW(reference::task_from_json(json));
    json = reference::task_json(launch_task());
    json["window_last"] = -0.6e-9;
    EXPECT_THROW(reference::task_from_json(json), std::runtime_error);
    json = reference::task_json(launch_task());
    json["launch"] = "held low";
    EXPECT_THROW(reference::task_from_json(json), std::runtime_error);  // no glitch slews
    json = reference::task_json(launch_task());
    json.erase("deck");
    EXPECT_ANY_THROW(reference::task_from_json(json));
    nlohmann::json result = reference::result_json(reference::Result{});
    result["same"] = nlohmann::json::array();
    EXPECT_THROW(reference::result_from_json(result), std::runtime_error);
}
