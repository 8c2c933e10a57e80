#include "check.hpp"
#include "synth.hpp"
#include "tool.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using synth::Trace;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double ref_period = 25 * ns;

bool has(const tool::Result& result, const std::string& figure)
{
    return result.figures.count(figure) == 1;
}

double figure(const tool::Result& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check::fail(__FILE__, __LINE__, "no figure " + name + " in:\n" + result.out + result.err);
        return -1e300;
    }
    return found->second;
}

bool mentions(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

Trace trace(const std::string& name, const std::vector<double>& toggles)
{
    Trace result;
    result.name = name;
    result.toggles = toggles;
    return result;
}

std::string schedule(const std::string& name, const std::string& text)
{
    const std::string path = synth::scratch_file(name);
    synth::write_text(path, text);
    return path;
}

// REF edges every 25 ns from 20 ns, FB edges shifted by the given phases
std::vector<double> ref_rises(size_t cycles)
{
    std::vector<double> rises;
    for (size_t cycle = 0; cycle < cycles; ++cycle)
        rises.push_back(20 * ns + static_cast<double>(cycle) * ref_period);
    return rises;
}

std::string phase_wave(const std::string& name, const std::vector<double>& phases_ps,
                       const std::vector<Trace>& extra = {})
{
    const std::vector<double> ref = ref_rises(phases_ps.size());
    std::vector<double> fb;
    for (size_t cycle = 0; cycle < ref.size(); ++cycle)
        fb.push_back(ref[cycle] + phases_ps[cycle] * ps);

    std::vector<Trace> traces{trace("v(ref)", synth::pulses(ref, 12.5 * ns)),
                              trace("v(fb)", synth::pulses(fb, 12.5 * ns))};
    traces.insert(traces.end(), extra.begin(), extra.end());
    const double stop = ref.back() + 15 * ns;
    return synth::write_traces(name, stop, 20 * ps, traces);
}

// clock of one frequency per window, 40 ns apart, windows trimmed by 2 ns
struct Segments {
    std::vector<double> toggles;
    std::string schedule;
};

Segments segments(const std::vector<std::pair<std::string, double>>& rows)
{
    Segments result;
    for (size_t index = 0; index < rows.size(); ++index) {
        const double start = static_cast<double>(index) * 40 * ns;
        const double period = 1 / (rows[index].second * 1e6);
        const auto cycles = static_cast<size_t>((36 * ns) / period);
        const auto toggles = synth::clock_toggles(start + 1.5 * ns, period, period / 2, cycles);
        result.toggles.insert(result.toggles.end(), toggles.begin(), toggles.end());

        char line[128];
        std::snprintf(line, sizeof line, "%.6e %.6e %s\n", start + 2 * ns, start + 38 * ns,
                      rows[index].first.c_str());
        result.schedule += line;
    }
    return result;
}

std::string segment_wave(const std::string& name, const Segments& clock)
{
    const double stop = clock.toggles.back() + 4 * ns;
    return synth::write_traces(name, stop, 10 * ps, {trace("v(out)", clock.toggles)});
}

// 800 MHz clock divided by 20, FB rising 0.3 ns after a ring edge
constexpr double ring_period = 1.25 * ns;
constexpr double fb_start = 3.3 * ns;

std::vector<double> ring_rises(size_t cycles)
{
    std::vector<double> rises;
    for (size_t cycle = 0; cycle < cycles; ++cycle)
        rises.push_back(0.5 * ns + static_cast<double>(cycle) * ring_period);
    return rises;
}

// index of a ring edge in the middle of an FB period
size_t middle_of(size_t period)
{
    return 12 + 20 * period;
}

std::string divided_wave(const std::string& name, const std::vector<double>& rises)
{
    const Trace ring = trace("v(ring)", synth::pulses(rises, 0.3 * ns));
    const Trace fb = trace("v(fb)", synth::clock_toggles(fb_start, ref_period, ref_period / 2, 8));
    return synth::write_traces(name, 190 * ns, 10 * ps, {ring, fb});
}

std::vector<double> with_extra_edge(std::vector<double> rises, size_t index)
{
    rises.insert(rises.begin() + static_cast<long>(index) + 1, rises[index] + ring_period / 2);
    return rises;
}

std::vector<double> without_edge(std::vector<double> rises, size_t index)
{
    rises.erase(rises.begin() + static_cast<long>(index));
    return rises;
}

std::vector<std::string> count_call(const std::string& wave)
{
    return {"count", wave, "v(ring)", "v(fb)", "--expect", "20"};
}

// five early and four late decisions
const std::vector<int> decision_pattern{1, 1, -1, 1, -1, -1, 1, -1, 1};

synth::Loop loop_of(double code_step)
{
    return synth::loop_of(decision_pattern, code_step);
}

std::vector<std::string> corrections_call(const std::string& wave)
{
    return {"corrections", wave, "v(ref)", "v(early)", "code", "v(ring)", "v(fb)", "--gear", "gear"};
}

void expect_failure(const std::vector<std::string>& arguments, const std::string& message_part)
{
    const auto result = tool::run(arguments);
    if (result.status != 1 || !mentions(result.err, message_part) || !result.figures.empty())
        check::fail(__FILE__, __LINE__, arguments.front() + " " + arguments[1] + ": status " +
                                            std::to_string(result.status) + ", " + result.err);
}

const std::vector<std::pair<std::string, double>> dco_rows{
    {"0 0", 700.0},  {"0 1", 700.07}, {"0 512", 735.0}, {"0 1023", 770.0},
    {"1 0", 650.0},  {"1 1023", 715.0}, {"31 0", 450.0}, {"31 512", 470.0}};

}

// PERIOD
TEST_CASE(cli_period_clock)
{
    const auto clock = synth::clock_toggles(1.013 * ns, 1.25 * ns, 0.375 * ns, 20);
    const std::string wave = synth::write_traces("period.txt", 27 * ns, 10 * ps, {trace("v(clk)", clock)});

    const auto whole = tool::run({"period", wave, "v(clk)"});
    CHECK(whole.status == 0);
    CHECK_NEAR(figure(whole, "freq_mhz"), 800, 1e-6);
    CHECK_NEAR(figure(whole, "period_ps"), 1250, 1e-6);
    CHECK_NEAR(figure(whole, "duty_pct"), 30, 1e-6);
    CHECK_NEAR(figure(whole, "edges"), 20, 0);

    const auto window = tool::run({"period", wave, "v(clk)", "--from", "5e-9", "--to", "15e-9"});
    CHECK(window.status == 0);
    CHECK_NEAR(figure(window, "freq_mhz"), 800, 1e-6);
    CHECK_NEAR(figure(window, "edges"), 8, 0);

    // a quarter-swing threshold widens the high time by half the 100 ps ramp
    const auto low = tool::run({"period", wave, "v(clk)", "--threshold", "0.45"});
    CHECK(low.status == 0);
    CHECK_NEAR(figure(low, "duty_pct"), 34, 1e-6);
}

TEST_CASE(cli_period_raised_low_level)
{
    // midpoint of 0.6 and 1.8 V is 1.2 V, so a threshold that ignores the low level moves the edges
    Trace clock = trace("v(clk)", synth::clock_toggles(1.013 * ns, 1.25 * ns, 0.375 * ns, 8));
    clock.low = 0.6;
    const std::string wave = synth::write_traces("period_raised.txt", 12 * ns, 10 * ps, {clock});

    const auto result = tool::run({"period", wave, "v(clk)"});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "duty_pct"), 30, 1e-6);
}

TEST_CASE(cli_period_ngspice_file)
{
    const std::string wave = synth::case_file("ngspice_pulse.txt");

    const auto slow = tool::run({"period", wave, "v(a)"});
    CHECK(slow.status == 0);
    CHECK_NEAR(figure(slow, "freq_mhz"), 100, 1e-6);
    CHECK_NEAR(figure(slow, "duty_pct"), 50, 1e-6);
    CHECK_NEAR(figure(slow, "edges"), 3, 0);

    const auto fast = tool::run({"period", wave, "v(b)"});
    CHECK(fast.status == 0);
    CHECK_NEAR(figure(fast, "freq_mhz"), 250, 1e-6);
    CHECK_NEAR(figure(fast, "duty_pct"), 25, 1e-6);
}

TEST_CASE(cli_period_too_few_edges_fails)
{
    const auto result = tool::run({"period", synth::case_file("ngspice_pulse.txt"), "v(a)",
                                   "--from", "5e-9", "--to", "20e-9"});
    CHECK(result.status == 1);
    CHECK(!has(result, "freq_mhz"));
}

// RATIO
TEST_CASE(cli_ratio_divider)
{
    const auto fast = synth::clock_toggles(0.2 * ns, 1.5625 * ns, 0.78125 * ns, 160);
    const auto slow = synth::clock_toggles(1 * ns, ref_period, 10 * ns, 10);
    const std::string wave = synth::write_traces("ratio.txt", 251 * ns, 20 * ps,
                                                 {trace("v(fast)", fast), trace("v(slow)", slow)});

    const auto result = tool::run({"ratio", wave, "v(fast)", "v(slow)"});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "ratio"), 16, 1e-9);
    CHECK_NEAR(figure(result, "ratio_min"), 16, 0);
    CHECK_NEAR(figure(result, "ratio_max"), 16, 0);
    CHECK_NEAR(figure(result, "periods"), 9, 0);
    CHECK_NEAR(figure(result, "duty_pct"), 40, 1e-6);
}

TEST_CASE(cli_ratio_extremes_in_both_orders)
{
    const auto fast = synth::clock_toggles(0.5 * ns, 1 * ns, 0.5 * ns, 40);

    for (const double middle : {9.0, 13.0}) {
        const auto slow = synth::pulses({1 * ns, middle * ns, 21 * ns, 31 * ns}, 3 * ns);
        const std::string wave = synth::write_traces("ratio_uneven.txt", 36 * ns, 20 * ps,
                                                     {trace("v(fast)", fast), trace("v(slow)", slow)});

        const auto result = tool::run({"ratio", wave, "v(fast)", "v(slow)"});
        CHECK(result.status == 0);
        CHECK_NEAR(figure(result, "ratio_min"), 8, 0);
        CHECK_NEAR(figure(result, "ratio_max"), 12, 0);
        CHECK_NEAR(figure(result, "ratio"), 10, 1e-9);
    }
}

TEST_CASE(cli_ratio_ngspice_file)
{
    const auto result = tool::run({"ratio", synth::case_file("ngspice_pulse.txt"), "v(b)", "v(a)"});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "ratio"), 2.5, 1e-9);
    CHECK_NEAR(figure(result, "ratio_min"), 2, 0);
    CHECK_NEAR(figure(result, "ratio_max"), 3, 0);
    CHECK_NEAR(figure(result, "periods"), 2, 0);
    CHECK_NEAR(figure(result, "duty_pct"), 50, 1e-6);
}

// COUNT
TEST_CASE(cli_count_divide_by_20)
{
    const std::string wave = divided_wave("count.txt", ring_rises(150));

    const auto result = tool::run(count_call(wave));
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "periods"), 7, 0);
    CHECK_NEAR(figure(result, "count_errors"), 0, 0);
    CHECK_NEAR(figure(result, "count_min"), 20, 0);
    CHECK_NEAR(figure(result, "count_max"), 20, 0);

    for (const std::string expect : {"10", "40", "19"}) {
        const auto wrong = tool::run({"count", wave, "v(ring)", "v(fb)", "--expect", expect});
        CHECK(wrong.status == 0);
        CHECK_NEAR(figure(wrong, "count_errors"), 7, 0);
    }
}

TEST_CASE(cli_count_dropped_and_extra_edge)
{
    const auto dropped = tool::run(count_call(
        divided_wave("count_dropped.txt", without_edge(ring_rises(150), middle_of(3)))));
    CHECK(dropped.status == 0);
    CHECK_NEAR(figure(dropped, "periods"), 7, 0);
    CHECK_NEAR(figure(dropped, "count_errors"), 1, 0);
    CHECK_NEAR(figure(dropped, "count_min"), 19, 0);
    CHECK_NEAR(figure(dropped, "count_max"), 20, 0);

    const auto extra = tool::run(count_call(
        divided_wave("count_extra.txt", with_extra_edge(ring_rises(150), middle_of(3)))));
    CHECK(extra.status == 0);
    CHECK_NEAR(figure(extra, "count_errors"), 1, 0);
    CHECK_NEAR(figure(extra, "count_min"), 20, 0);
    CHECK_NEAR(figure(extra, "count_max"), 21, 0);
}

TEST_CASE(cli_count_extremes_in_both_orders)
{
    for (const bool dropped_first : {true, false}) {
        const size_t first = middle_of(1);
        const size_t later = middle_of(5);
        const auto rises = dropped_first
                               ? without_edge(with_extra_edge(ring_rises(150), later), first)
                               : without_edge(with_extra_edge(ring_rises(150), first), later + 1);

        const auto result = tool::run(count_call(divided_wave("count_both.txt", rises)));
        CHECK(result.status == 0);
        CHECK_NEAR(figure(result, "count_errors"), 2, 0);
        CHECK_NEAR(figure(result, "count_min"), 19, 0);
        CHECK_NEAR(figure(result, "count_max"), 21, 0);
    }
}

TEST_CASE(cli_count_window)
{
    // FB periods 3 to 5 only, so the dropped edge in period 1 is left out
    const std::string wave =
        divided_wave("count_window.txt", without_edge(ring_rises(150), middle_of(1)));
    auto call = count_call(wave);
    call.insert(call.end(), {"--from", "70e-9", "--to", "160e-9"});

    const auto result = tool::run(call);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "periods"), 3, 0);
    CHECK_NEAR(figure(result, "count_errors"), 0, 0);
}

TEST_CASE(cli_count_one_fb_edge_fails)
{
    auto call = count_call(divided_wave("count_short.txt", ring_rises(150)));
    call.insert(call.end(), {"--from", "10e-9", "--to", "30e-9"});

    const auto result = tool::run(call);
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "v(fb)"));
    CHECK(!has(result, "periods"));
}

TEST_CASE(cli_count_needs_expect)
{
    const std::string wave = divided_wave("count_expect.txt", ring_rises(150));

    const auto missing = tool::run({"count", wave, "v(ring)", "v(fb)"});
    CHECK(missing.status == 2);
    CHECK(mentions(missing.err, "--expect"));
    CHECK(missing.figures.empty());

    for (const std::string expect : {"0", "-20", "20.5", "2e1", "twenty", ""}) {
        const auto bad = tool::run({"count", wave, "v(ring)", "v(fb)", "--expect", expect});
        CHECK(bad.status == 2);
        CHECK(bad.figures.empty());
    }
}

// FREQ
TEST_CASE(cli_freq_per_window)
{
    const Segments clock = segments({{"N 12", 480.0}, {"N 16", 640.0}, {"N 20", 800.0}});
    const std::string wave = segment_wave("freq.txt", clock);
    const std::string rows = schedule("freq_schedule.txt", "# windows\n\n" + clock.schedule);

    const auto result = tool::run({"freq", wave, "v(out)", rows});
    CHECK(result.status == 0);
    CHECK(result.figures.empty());
    CHECK(result.lines.size() == 3);
    if (result.lines.size() != 3)
        return;
    CHECK(result.lines[0] == "N 12 480.000000");
    CHECK(result.lines[1] == "N 16 640.000000");
    CHECK(result.lines[2] == "N 20 800.000000");
}

TEST_CASE(cli_freq_empty_window_fails)
{
    const Segments clock = segments({{"N 12", 480.0}});
    const std::string wave = segment_wave("freq_short.txt", clock);
    const std::string rows = schedule("freq_short_schedule.txt", "30e-9 30.5e-9 late\n");

    const auto result = tool::run({"freq", wave, "v(out)", rows});
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "line 1"));
}

// DCO
TEST_CASE(cli_dco_figures)
{
    const Segments clock = segments(dco_rows);
    const std::string wave = segment_wave("dco.txt", clock);
    const std::string rows = schedule("dco_schedule.txt", clock.schedule);

    const auto result = tool::run({"dco", wave, "v(out)", rows});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "fmin_mhz"), 450, 1e-6);
    CHECK_NEAR(figure(result, "fmax_mhz"), 770, 1e-6);
    CHECK_NEAR(figure(result, "overlap_pct"), 30, 1e-6);
    CHECK_NEAR(figure(result, "fine_lsb_ppm"), 100, 1e-3);
    CHECK_NEAR(figure(result, "fine_range_ratio"), 1.3, 1e-6);
    CHECK_NEAR(figure(result, "f_band0_mhz"), 735, 1e-6);
    CHECK_NEAR(figure(result, "f_band31_mhz"), 470, 1e-6);

    CHECK(result.lines.size() == dco_rows.size());
    if (result.lines.size() == dco_rows.size()) {
        CHECK(result.lines[0] == "0 0 700.000000");
        CHECK(result.lines[1] == "0 1 700.070000");
        CHECK(result.lines[7] == "31 512 470.000000");
    }
}

TEST_CASE(cli_dco_band_order_fails)
{
    auto swapped = dco_rows;
    swapped[4].second = 705.0;
    const Segments clock = segments(swapped);
    const std::string wave = segment_wave("dco_order.txt", clock);
    const std::string rows = schedule("dco_order_schedule.txt", clock.schedule);

    const auto result = tool::run({"dco", wave, "v(out)", rows});
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "band 1 is not slower than band 0"));
}

TEST_CASE(cli_dco_missing_row_fails)
{
    auto rows_without = dco_rows;
    rows_without.erase(rows_without.begin() + 6);
    const Segments clock = segments(rows_without);
    const std::string wave = segment_wave("dco_missing.txt", clock);
    const std::string rows = schedule("dco_missing_schedule.txt", clock.schedule);

    const auto result = tool::run({"dco", wave, "v(out)", rows});
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "band 31 fine 0"));
    CHECK(!has(result, "fmin_mhz"));
}

TEST_CASE(cli_dco_short_window_fails)
{
    const Segments clock = segments(dco_rows);
    const std::string wave = segment_wave("dco_short.txt", clock);
    const std::string rows = schedule("dco_short_schedule.txt",
                                      clock.schedule + "162e-9 165e-9 1 1\n");

    const auto result = tool::run({"dco", wave, "v(out)", rows});
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "band 1 fine 1"));
}

TEST_CASE(cli_dco_bad_codes_fail)
{
    const Segments clock = segments(dco_rows);
    const std::string wave = segment_wave("dco_codes.txt", clock);

    for (const std::string row : {"2e-9 38e-9 0 1024\n", "2e-9 38e-9 32 0\n", "2e-9 38e-9 0\n",
                                  "2e-9 38e-9 0 1.5\n"}) {
        const std::string rows = schedule("dco_codes_schedule.txt", clock.schedule + row);
        const auto result = tool::run({"dco", wave, "v(out)", rows});
        CHECK(result.status == 1);
    }
}

// PHASE
TEST_CASE(cli_phase_lines_and_sign)
{
    const std::string wave = phase_wave("phase.txt", {10, -250, 400, 30, -20});

    const auto result = tool::run({"phase", wave, "v(ref)", "v(fb)"});
    CHECK(result.status == 0);
    CHECK(result.lines.size() == 5);
    if (result.lines.size() == 5) {
        CHECK(result.lines[0] == "0 20.000000 10.000000");
        CHECK(result.lines[2] == "2 70.000000 400.000000");
    }
    CHECK_NEAR(figure(result, "phase_final_ps"), -20, 1e-6);
    CHECK_NEAR(figure(result, "phase_max_abs_ps"), 400, 1e-6);
    CHECK_NEAR(figure(result, "slips"), 0, 0);

    const auto swapped = tool::run({"phase", wave, "v(fb)", "v(ref)"});
    CHECK(swapped.status == 0);
    CHECK_NEAR(figure(swapped, "phase_final_ps"), 20, 1e-6);
}

TEST_CASE(cli_phase_from)
{
    const std::string wave = phase_wave("phase_from.txt", {10, -250, 400, 30, -20});

    const auto result = tool::run({"phase", wave, "v(ref)", "v(fb)", "--from", "60e-9"});
    CHECK(result.status == 0);
    CHECK(result.lines.size() == 3);
    if (!result.lines.empty())
        CHECK(result.lines[0] == "0 70.000000 400.000000");
    CHECK_NEAR(figure(result, "phase_max_abs_ps"), 400, 1e-6);
}

TEST_CASE(cli_phase_slip)
{
    auto ref = ref_rises(5);
    std::vector<double> fb{ref[0], ref[1], ref[2] + 15 * ns, ref[3] + 15 * ns, ref[4]};
    const std::string wave = synth::write_traces(
        "phase_slip.txt", ref.back() + 15 * ns, 20 * ps,
        {trace("v(ref)", synth::pulses(ref, 12.5 * ns)), trace("v(fb)", synth::pulses(fb, 5 * ns))});

    const auto result = tool::run({"phase", wave, "v(ref)", "v(fb)"});
    CHECK(result.status == 0);
    CHECK(result.lines.size() == 5);
    if (result.lines.size() == 5)
        CHECK(result.lines[2] == "2 70.000000 slip");
    CHECK_NEAR(figure(result, "slips"), 1, 0);
    CHECK_NEAR(figure(result, "phase_final_ps"), 0, 1e-6);
}

// LOCK
TEST_CASE(cli_lock_final_run)
{
    const std::vector<double> phases{400, 200, 50, 20, -30, 150, 30, 20, -10, 5};
    const Trace lock = trace("lock", {ref_rises(4).back() + 5 * ns});
    const std::string wave = phase_wave("lock.txt", phases, {lock});
    const std::string csv = synth::scratch_file("lock_trace.csv");

    const auto result = tool::run({"lock", wave, "v(ref)", "v(fb)", "lock", "--trace", csv});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "ref_cycles"), 10, 0);
    CHECK_NEAR(figure(result, "locked_cycles"), 4, 0);
    CHECK_NEAR(figure(result, "lock_cycle"), 6, 0);
    CHECK_NEAR(figure(result, "phase_final_ps"), 5, 1e-6);

    const std::string text = tool::read_file(csv);
    CHECK(text.rfind("cycle,t_ref_ns,phase_ps,lock\n", 0) == 0);
    CHECK(mentions(text, "\n3,95.000000,20.000000,0\n"));
    CHECK(mentions(text, "\n6,170.000000,30.000000,1\n"));

    const auto wide = tool::run({"lock", wave, "v(ref)", "v(fb)", "lock", "--limit-ps", "200"});
    CHECK(wide.status == 0);
    CHECK_NEAR(figure(wide, "locked_cycles"), 6, 0);
    CHECK_NEAR(figure(wide, "lock_cycle"), 4, 0);
}

TEST_CASE(cli_lock_never_asserted)
{
    Trace lock = trace("lock", {});
    const std::string wave = phase_wave("lock_low.txt", {20, 10, 5, 0}, {lock});

    const auto guessed = tool::run({"lock", wave, "v(ref)", "v(fb)", "lock"});
    CHECK(guessed.status == 1);

    const auto given = tool::run({"lock", wave, "v(ref)", "v(fb)", "lock", "--lock-threshold", "0.9"});
    CHECK(given.status == 0);
    CHECK_NEAR(figure(given, "locked_cycles"), 0, 0);
    CHECK_NEAR(figure(given, "lock_cycle"), -1, 0);
}

// SETTLE
TEST_CASE(cli_settle_after_step)
{
    const std::vector<double> phases{0, 0, 500, 300, 150, 50, -80, -120, -60, 10, 30, -20};
    const std::string wave = phase_wave("settle.txt", phases);

    const auto result = tool::run({"settle", wave, "v(ref)", "v(fb)", "--from", "50e-9"});
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "settle_cycles"), 5 + 1.0 / 3, 1e-6);
    CHECK_NEAR(figure(result, "settle_ns"), (5 + 1.0 / 3) * 25, 1e-5);
    CHECK_NEAR(figure(result, "overshoot_ps"), 120, 1e-6);
    CHECK_NEAR(figure(result, "phase_initial_ps"), 500, 1e-6);

    const auto wide = tool::run({"settle", wave, "v(ref)", "v(fb)", "--from", "50e-9",
                                 "--band-ps", "130"});
    CHECK(wide.status == 0);
    CHECK_NEAR(figure(wide, "settle_cycles"), 2.2, 1e-6);
}

TEST_CASE(cli_settle_unsettled_fails)
{
    const std::string wave = phase_wave("settle_open.txt", {0, 500, 300, 150, 50, 250});
    const auto result = tool::run({"settle", wave, "v(ref)", "v(fb)", "--from", "30e-9"});
    CHECK(result.status == 1);
    CHECK(!has(result, "settle_ns"));
}

// CORRECTIONS
TEST_CASE(cli_corrections_right_polarity)
{
    synth::Loop loop = loop_of(3);
    loop.code_steps[5] = 0;
    loop.phases_ps[0] = -80;
    const std::string wave = synth::write_loop("corrections.txt", synth::loop_traces(loop));
    const std::string csv = synth::scratch_file("corrections_trace.csv");

    auto call = corrections_call(wave);
    call.insert(call.end(), {"--trace", csv});
    const auto result = tool::run(call);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "decisions"), 9, 0);
    CHECK_NEAR(figure(result, "judged"), 8, 0);
    CHECK_NEAR(figure(result, "unjudged"), 1, 0);
    CHECK_NEAR(figure(result, "unjudged_gear0"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_phase_signs"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_code_steps"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_period_steps"), 0, 0);

    const std::string text = tool::read_file(csv);
    CHECK(text.rfind("cycle,t_ref_ns,gear,early,phase_ps,code_before,code_after,period_before_ps,"
                     "period_after_ps,phase_test,code_test,period_test\n", 0) == 0);
    CHECK(mentions(text, "\n0,20.000000,3,1,-80.000000,736.000000,733.000000,1250.000000,"
                         "1253.000000,right,right,right\n"));
    CHECK(mentions(text, "\n2,70.000000,3,-1,30.000000,730.000000,733.000000,1256.000000,"
                         "1253.000000,none,right,right\n"));
    CHECK(mentions(text, "\n5,145.000000,3,-1,30.000000,733.000000,733.000000,1253.000000,"
                         "1253.000000,none,none,none\n"));
}

TEST_CASE(cli_corrections_code_polarity_swapped)
{
    const std::string wave = synth::write_loop("corrections_code.txt", synth::loop_traces(loop_of(-3)));

    const auto result = tool::run(corrections_call(wave));
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "decisions"), 9, 0);
    CHECK_NEAR(figure(result, "judged"), 9, 0);
    CHECK_NEAR(figure(result, "wrong_phase_signs"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_code_steps"), 9, 0);
    CHECK_NEAR(figure(result, "wrong_period_steps"), 9, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 9, 0);
}

TEST_CASE(cli_corrections_ring_polarity_swapped)
{
    synth::Loop loop = loop_of(3);
    loop.ps_per_code = 1;
    const std::string wave = synth::write_loop("corrections_ring.txt", synth::loop_traces(loop));

    const auto result = tool::run(corrections_call(wave));
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "wrong_code_steps"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_period_steps"), 9, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 9, 0);
}

TEST_CASE(cli_corrections_one_wrong_step)
{
    synth::Loop loop = loop_of(3);
    loop.code_steps[7] = -loop.code_steps[7];
    const std::string wave = synth::write_loop("corrections_one.txt", synth::loop_traces(loop));

    const auto result = tool::run(corrections_call(wave));
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "wrong_code_steps"), 1, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 1, 0);
}

TEST_CASE(cli_corrections_detector_inverted)
{
    // the feedback runs from 1676 to 5588 ps ahead while code and ring follow EARLY
    std::vector<int> early(10, -1);
    early[0] = 1;
    synth::Loop loop = synth::loop_of(early, 3);
    for (size_t cycle = 0; cycle < early.size(); ++cycle)
        loop.phases_ps[cycle] = -1676 - (5588.0 - 1676) * static_cast<double>(cycle) / 9;
    const std::string wave = synth::write_loop("corrections_inverted.txt", synth::loop_traces(loop));

    const auto result = tool::run(corrections_call(wave));
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "decisions"), 10, 0);
    CHECK_NEAR(figure(result, "judged"), 10, 0);
    CHECK_NEAR(figure(result, "wrong_phase_signs"), 9, 0);
    CHECK_NEAR(figure(result, "wrong_code_steps"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_period_steps"), 0, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 9, 0);

    // EARLY that never changes has no midpoint of its own and must still be read
    loop.early[0] = -1;
    loop.code_steps[0] = 3;
    const std::string stuck = synth::write_loop("corrections_stuck.txt", synth::loop_traces(loop));
    const auto held = tool::run(corrections_call(stuck));
    CHECK(held.status == 0);
    CHECK_NEAR(figure(held, "wrong_phase_signs"), 10, 0);
    CHECK_NEAR(figure(held, "wrong_code_steps"), 0, 0);
    CHECK_NEAR(figure(held, "wrong_corrections"), 10, 0);
}

TEST_CASE(cli_corrections_unjudged_in_gear0)
{
    synth::Loop loop = loop_of(3);
    loop.code_steps[3] = 0;
    loop.code_steps[6] = 0;
    loop.phases_ps[3] = 40;
    loop.phases_ps[6] = -40;
    for (size_t cycle = 5; cycle < loop.gears.size(); ++cycle)
        loop.gears[cycle] = 0;
    const std::string wave = synth::write_loop("corrections_gear0.txt", synth::loop_traces(loop));
    const std::string csv = synth::scratch_file("corrections_gear0.csv");

    auto call = corrections_call(wave);
    call.insert(call.end(), {"--trace", csv});
    const auto result = tool::run(call);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "decisions"), 9, 0);
    CHECK_NEAR(figure(result, "judged"), 7, 0);
    CHECK_NEAR(figure(result, "unjudged"), 2, 0);
    CHECK_NEAR(figure(result, "unjudged_gear0"), 1, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 0, 0);

    const std::string text = tool::read_file(csv);
    CHECK(mentions(text, "\n3,95.000000,3,1,40.000000,"));
    CHECK(mentions(text, "\n6,170.000000,0,1,-40.000000,739.000000,739.000000,1247.000000,"
                         "1247.000000,none,none,none\n"));
}

TEST_CASE(cli_corrections_phase_limit)
{
    // decision 3 is early with the feedback late, decision 5 late with the feedback early
    synth::Loop loop = loop_of(3);
    loop.code_steps[3] = 0;
    loop.code_steps[5] = 0;
    loop.phases_ps[3] = 49;
    loop.phases_ps[5] = -51;
    const std::string wave = synth::write_loop("corrections_limit.txt", synth::loop_traces(loop));

    const auto standard = tool::run(corrections_call(wave));
    CHECK(standard.status == 0);
    CHECK_NEAR(figure(standard, "judged"), 8, 0);
    CHECK_NEAR(figure(standard, "unjudged"), 1, 0);
    CHECK_NEAR(figure(standard, "wrong_phase_signs"), 1, 0);
    CHECK_NEAR(figure(standard, "wrong_corrections"), 1, 0);

    auto tight = corrections_call(wave);
    tight.insert(tight.end(), {"--phase-limit-ps", "48"});
    const auto narrow = tool::run(tight);
    CHECK(narrow.status == 0);
    CHECK_NEAR(figure(narrow, "judged"), 9, 0);
    CHECK_NEAR(figure(narrow, "wrong_phase_signs"), 2, 0);

    auto loose = corrections_call(wave);
    loose.insert(loose.end(), {"--phase-limit-ps", "52"});
    const auto wide = tool::run(loose);
    CHECK(wide.status == 0);
    CHECK_NEAR(figure(wide, "judged"), 7, 0);
    CHECK_NEAR(figure(wide, "wrong_phase_signs"), 0, 0);

    for (const std::string value : {"0", "-50", "fifty"}) {
        auto bad = corrections_call(wave);
        bad.insert(bad.end(), {"--phase-limit-ps", value});
        CHECK(tool::run(bad).status == 2);
    }
}

TEST_CASE(cli_corrections_from_and_settle)
{
    const std::string wave = synth::write_loop("corrections_from.txt", synth::loop_traces(loop_of(3)));

    auto late = corrections_call(wave);
    late.insert(late.end(), {"--from", "90e-9", "--settle-ns", "4"});
    const auto result = tool::run(late);
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "decisions"), 6, 0);
    CHECK_NEAR(figure(result, "wrong_corrections"), 0, 0);

    auto long_settle = corrections_call(wave);
    long_settle.insert(long_settle.end(), {"--settle-ns", "11.5"});
    const auto short_window = tool::run(long_settle);
    CHECK(short_window.status == 1);
    CHECK(mentions(short_window.err, "v(ring)"));
    CHECK(short_window.figures.empty());

    auto negative = corrections_call(wave);
    negative.insert(negative.end(), {"--settle-ns", "-1"});
    CHECK(tool::run(negative).status == 2);
}

TEST_CASE(cli_corrections_nothing_to_judge_fails)
{
    const std::string still = synth::write_loop("corrections_still.txt", synth::loop_traces(loop_of(0)));
    const auto steady = tool::run(corrections_call(still));
    CHECK(steady.status == 1);
    CHECK(mentions(steady.err, "none of the 9 decisions"));
    CHECK(!has(steady, "decisions"));

    const std::string wave = synth::write_loop("corrections_end.txt", synth::loop_traces(loop_of(3)));
    auto call = corrections_call(wave);
    call.insert(call.end(), {"--from", "240e-9"});
    const auto last = tool::run(call);
    CHECK(last.status == 1);
    CHECK(!has(last, "decisions"));
}

TEST_CASE(cli_corrections_gear_and_fb_faults_fail)
{
    synth::LoopTraces traces = synth::loop_traces(loop_of(3));
    traces.gear.initial = 2.5;
    const auto halfway = tool::run(corrections_call(synth::write_loop("corrections_gear.txt", traces)));
    CHECK(halfway.status == 1);
    CHECK(mentions(halfway.err, "gear reads 2.500"));
    CHECK(halfway.figures.empty());

    traces = synth::loop_traces(loop_of(3));
    traces.fb.toggles.resize(8);
    const auto stopped = tool::run(corrections_call(synth::write_loop("corrections_fb.txt", traces)));
    CHECK(stopped.status == 1);
    CHECK(mentions(stopped.err, "v(fb)"));
    CHECK(stopped.figures.empty());

    const std::string wave = synth::write_loop("corrections_names.txt", synth::loop_traces(loop_of(3)));
    auto no_gear = corrections_call(wave);
    no_gear.resize(no_gear.size() - 2);
    CHECK(tool::run(no_gear).status == 2);

    auto other_gear = corrections_call(wave);
    other_gear.back() = "v(gear)";
    const auto unknown = tool::run(other_gear);
    CHECK(unknown.status == 1);
    CHECK(mentions(unknown.err, "unknown signal 'v(gear)'"));

    auto old_call = corrections_call(wave);
    old_call.erase(old_call.begin() + 6);
    CHECK(tool::run(old_call).status == 2);
}

// STEP
namespace {

// three cycles of restart offset, five of baseline, then the damped response
std::vector<double> step_phases(double sign)
{
    std::vector<double> phases{300, -250, 400, 12, 8, 15, 9, 11};
    for (int cycle = 0; cycle < 20; ++cycle)
        phases.push_back(11 - sign * 500 * std::exp(-cycle / 6.0) * std::cos(2 * M_PI * cycle / 14));
    return phases;
}

// a quarter period after the REF edge of the last baseline cycle
const std::string step_at = "201.25e-9";

std::string phase_text_file(const std::string& name, const std::vector<double>& phases_ps)
{
    std::string text = "# time_s error_ps\n";
    const std::vector<double> rises = ref_rises(phases_ps.size());
    for (size_t cycle = 0; cycle < rises.size(); ++cycle) {
        char line[96];
        std::snprintf(line, sizeof line, "%.9e %.9f\n", rises[cycle], phases_ps[cycle]);
        text += line;
    }
    const std::string path = synth::scratch_file(name);
    synth::write_text(path, text);
    return path;
}

void check_damped_cosine(const tool::Result& result, double sign)
{
    CHECK(result.status == 0);
    CHECK_NEAR(figure(result, "baseline_ps"), 11, 1e-5);
    CHECK_NEAR(figure(result, "baseline_spread_ps"), 7, 1e-5);
    CHECK_NEAR(figure(result, "step_ps"), -500 * sign, 1e-5);
    CHECK_NEAR(figure(result, "first_crossing_ns"), 107.289262, 2e-6);
    CHECK_NEAR(figure(result, "undershoot_ps"), 165.723962 * sign, 2e-6);
    CHECK_NEAR(figure(result, "second_crossing_ns"), 282.289262, 2e-6);
    CHECK_NEAR(figure(result, "response_cycles"), 20, 0);
}

}

TEST_CASE(cli_step_damped_cosine)
{
    for (const double sign : {1.0, -1.0}) {
        const std::string wave = phase_wave("step.txt", step_phases(sign));
        check_damped_cosine(tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at}), sign);

        const std::string text = phase_text_file("step_phases.txt", step_phases(sign));
        check_damped_cosine(tool::run({"step-phases", text, "--step", step_at}), sign);
    }
}

TEST_CASE(cli_step_baseline_options)
{
    const std::string wave = phase_wave("step_options.txt", step_phases(1));

    const auto two = tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at,
                                "--baseline-cycles", "2"});
    CHECK(two.status == 0);
    CHECK_NEAR(figure(two, "baseline_ps"), 10, 1e-5);
    CHECK_NEAR(figure(two, "baseline_spread_ps"), 2, 1e-5);
    CHECK_NEAR(figure(two, "step_ps"), -499, 1e-5);

    const auto cut = tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at,
                                "--from", "150e-9"});
    CHECK(cut.status == 1);
    CHECK(mentions(cut.err, "2 reference cycles before the step"));
    CHECK(cut.figures.empty());

    const auto cut_two = tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at,
                                    "--from", "150e-9", "--baseline-cycles", "2"});
    CHECK(cut_two.status == 0);
    CHECK_NEAR(figure(cut_two, "first_crossing_ns"), figure(two, "first_crossing_ns"), 1e-9);

    for (const std::string count : {"0", "-5", "2.5", "five"})
        CHECK(tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at, "--baseline-cycles",
                         count}).status == 2);
    CHECK(tool::run({"step", wave, "v(ref)", "v(fb)"}).status == 2);
    CHECK(tool::run({"step", wave, "v(ref)", "v(fb)", "--step", "soon"}).status == 2);
    CHECK(tool::run({"step-phases", wave}).status == 2);
}

TEST_CASE(cli_step_without_second_crossing_fails)
{
    // the record stops while the response is still on the far side of zero
    std::vector<double> phases = step_phases(1);
    phases.resize(8 + 10);
    const std::string wave = phase_wave("step_short.txt", phases);

    const auto result = tool::run({"step", wave, "v(ref)", "v(fb)", "--step", step_at});
    CHECK(result.status == 1);
    CHECK(mentions(result.err, "does not cross zero a second time"));
    CHECK(result.figures.empty());

    const auto text = tool::run({"step-phases", phase_text_file("step_short_phases.txt", phases),
                                 "--step", step_at});
    CHECK(text.status == 1);
    CHECK(text.figures.empty());

    phases.resize(8 + 3);
    const auto never = tool::run({"step", phase_wave("step_never.txt", phases), "v(ref)", "v(fb)",
                                  "--step", step_at});
    CHECK(never.status == 1);
    CHECK(mentions(never.err, "never crosses zero"));
}

TEST_CASE(cli_step_phases_bad_file_fails)
{
    expect_failure({"step-phases", synth::case_file("no_such_phases.txt"), "--step", "1e-9"},
                      "cannot open");
    expect_failure({"step-phases", synth::case_file("step_phases_word.txt"), "--step", "1e-9"},
                      "line 3");
    expect_failure({"step-phases", synth::case_file("step_phases_three.txt"), "--step", "1e-9"},
                      "line 4");
}

// BAD INPUT
namespace {

std::vector<std::vector<std::string>> every_command(const std::string& wave, const std::string& last)
{
    const std::string freq_rows = synth::case_file("schedule_comments.txt");
    const std::string dco_rows_path = schedule("dco_any.txt", "1e-9 2e-9 0 0\n");
    return {{"period", wave, last},
            {"ratio", wave, "v(a)", last},
            {"count", wave, "v(a)", last, "--expect", "2"},
            {"freq", wave, last, freq_rows},
            {"dco", wave, last, dco_rows_path},
            {"phase", wave, "v(a)", last},
            {"lock", wave, "v(a)", "v(b)", last},
            {"settle", wave, "v(a)", last},
            {"corrections", wave, "v(a)", "v(b)", "v(a)", "v(a)", last, "--gear", "v(a)"},
            {"step", wave, "v(a)", last, "--step", "1e-9"}};
}

}

TEST_CASE(cli_missing_file_fails)
{
    for (const auto& arguments : every_command(synth::case_file("no_such_wave.txt"), "v(b)"))
        expect_failure(arguments, "cannot open");
}

TEST_CASE(cli_unknown_signal_fails)
{
    for (const auto& arguments : every_command(synth::case_file("ngspice_pulse.txt"), "v(zz)"))
        expect_failure(arguments, "unknown signal 'v(zz)'");
}

TEST_CASE(cli_garbled_line_fails)
{
    for (const auto& arguments : every_command(synth::case_file("bad_number.txt"), "v(b)"))
        expect_failure(arguments, "line 4");
    for (const auto& arguments : every_command(synth::case_file("short_row.txt"), "v(b)"))
        expect_failure(arguments, "line 4");
    for (const auto& arguments : every_command(synth::case_file("nan_value.txt"), "v(b)"))
        expect_failure(arguments, "nan");
}

TEST_CASE(cli_missing_schedule_fails)
{
    const std::string wave = synth::case_file("ngspice_pulse.txt");
    expect_failure({"freq", wave, "v(a)", synth::case_file("no_such_schedule.txt")}, "cannot open");
    expect_failure({"dco", wave, "v(a)", synth::case_file("no_such_schedule.txt")}, "cannot open");
}

TEST_CASE(cli_usage_errors)
{
    const std::string wave = synth::case_file("ngspice_pulse.txt");
    CHECK(tool::run({}).status == 2);
    CHECK(tool::run({"jitter", wave, "v(a)"}).status == 2);
    CHECK(tool::run({"period", wave}).status == 2);
    CHECK(tool::run({"period", wave, "v(a)", "--limit-ps", "5"}).status == 2);
    CHECK(tool::run({"period", wave, "v(a)", "--from", "soon"}).status == 2);
    CHECK(tool::run({"period", wave, "v(a)", "--from", "2e-8", "--to", "1e-8"}).status == 2);
    CHECK(tool::run({"period", wave, "v(a)", "--threshold"}).status == 2);
    CHECK(tool::run({"lock", wave, "v(a)", "v(b)", "v(a)", "--limit-ps", "-5"}).status == 2);
    CHECK(tool::run({"count", wave, "v(b)", "v(a)", "--expect", "2", "--expect", "3"}).status == 2);
    CHECK(tool::run({"corrections", wave, "v(a)", "v(b)", "v(a)", "v(b)", "v(a)"}).status == 2);
    CHECK(tool::run({"corrections", wave, "v(a)", "v(b)", "v(a)", "v(b)", "--gear", "v(a)"}).status == 2);
    CHECK(tool::run({"help"}).status == 0);
}
