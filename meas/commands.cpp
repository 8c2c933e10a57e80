#include "cli.hpp"
#include "clock.hpp"
#include "correction.hpp"
#include "dco.hpp"
#include "edges.hpp"
#include "error.hpp"
#include "phase.hpp"
#include "schedule.hpp"
#include "step.hpp"
#include "text.hpp"
#include "wave.hpp"

#include <fstream>
#include <ostream>

namespace meas {

namespace {

constexpr double pico = 1e-12;
constexpr double nano = 1e-9;
constexpr double mega = 1e6;

constexpr double default_limit_ps = 100;
constexpr double default_band_ps = 100;
constexpr double default_settle_ns = 2;
constexpr double default_phase_limit_ps = 50;
constexpr size_t default_baseline_cycles = 5;
constexpr size_t freq_minimum_edges = 2;
constexpr size_t dco_minimum_edges = 3;

// OUTPUT
void print_figure(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << fixed(value) << '\n';
}

void print_count(std::ostream& out, const std::string& name, long value)
{
    out << name << " = " << value << '\n';
}

// OPTIONS
Window window_of(const Invocation& call)
{
    Window window;
    if (const auto from = call.number("--from"))
        window.from = *from;
    if (const auto to = call.number("--to"))
        window.to = *to;
    if (window.to <= window.from)
        throw UsageError("--to must be later than --from");
    return window;
}

double positive_option(const Invocation& call, const std::string& option, double fallback)
{
    const double value = call.number(option).value_or(fallback);
    if (!(value > 0))
        throw UsageError(option + " must be positive");
    return value;
}

size_t count_option(const Invocation& call, const std::string& option, size_t fallback)
{
    const auto word = call.text(option);
    if (!word)
        return fallback;

    const auto value = parse_integer(*word);
    if (!value || *value <= 0)
        throw UsageError(option + ": '" + *word + "' is not a positive whole number");
    return static_cast<size_t>(*value);
}

// WINDOWED FREQUENCY
std::string row_name(const ScheduleRow& row)
{
    return "schedule line " + std::to_string(row.line) + " (" + join_words(row.labels) + ")";
}

double window_frequency(const Signal& signal, const ScheduleRow& row, size_t minimum_edges,
                        const std::string& context)
{
    try {
        const Edges edges = find_edges(signal, row.window, std::nullopt);
        require_rising(edges, minimum_edges);
        return 1 / mean_period(edges);
    } catch (const MeasureError& error) {
        throw MeasureError(context + ": " + error.what());
    }
}

DcoPoint dco_code(const ScheduleRow& row)
{
    const std::string context = "schedule line " + std::to_string(row.line) + ": ";
    if (row.labels.size() != 2)
        throw MeasureError(context + "expected 't_start t_stop band fine'");

    const auto band = parse_integer(row.labels[0]);
    const auto fine = parse_integer(row.labels[1]);
    if (!band || *band < 0 || *band > last_band)
        throw MeasureError(context + "band '" + row.labels[0] + "' is not an integer from 0 to 31");
    if (!fine || *fine < 0 || *fine > last_fine)
        throw MeasureError(context + "fine '" + row.labels[1] + "' is not an integer from 0 to 1023");
    return DcoPoint{static_cast<int>(*band), static_cast<int>(*fine), 0};
}

// PHASE
std::vector<PhaseSample> measure_phase(const Wave& wave, const std::string& ref_name,
                                       const std::string& fb_name, const Window& window)
{
    const Signal ref = wave.signal(ref_name);
    const Signal fb = wave.signal(fb_name);

    const Edges ref_edges = find_edges(ref, window, std::nullopt);
    const Edges fb_edges = find_edges(fb, Window{}, midpoint_threshold(fb, window));
    return phase_errors(ref_edges, fb_edges, wave.start(), wave.end());
}

std::string phase_text(const PhaseSample& sample)
{
    return sample.slip ? "slip" : fixed(sample.error / pico);
}

void write_trace(const std::string& path, const std::vector<PhaseSample>& samples,
                 const std::vector<bool>& lock_high)
{
    std::ofstream trace(path);
    if (!trace)
        throw MeasureError(path + ": cannot write trace");

    trace << "cycle,t_ref_ns,phase_ps,lock\n";
    for (size_t cycle = 0; cycle < samples.size(); ++cycle)
        trace << cycle << ',' << fixed(samples[cycle].ref_time / nano) << ','
              << phase_text(samples[cycle]) << ',' << (lock_high[cycle] ? 1 : 0) << '\n';

    trace.close();
    if (!trace)
        throw MeasureError(path + ": write failed");
}

// CORRECTIONS
LoopRecord loop_record(const Wave& wave, const Invocation& call)
{
    Window window;
    if (const auto from = call.number("--from"))
        window.from = *from;

    const Signal ref = wave.signal(call.operand(1));
    const Signal early = wave.signal(call.operand(2));
    const Signal code = wave.signal(call.operand(3));
    const Signal ring = wave.signal(call.operand(4));
    const Signal fb = wave.signal(call.operand(5));
    const Signal gear = wave.signal(*call.text("--gear"));

    // EARLY is sliced at the midpoint of REF, because both swing rail to rail and an inverted
    // detector can hold EARLY at one level through the whole window.
    const double ref_threshold = midpoint_threshold(ref, window);
    const Edges ref_edges = find_edges(ref, window, ref_threshold);
    const Edges fb_edges = find_edges(fb, Window{}, midpoint_threshold(fb, window));
    return LoopRecord{ref_edges, early, ref_threshold, code, ring, midpoint_threshold(ring, window),
                      fb_edges, gear};
}

void write_decisions(const std::string& path, const std::vector<Decision>& decisions)
{
    std::ofstream trace(path);
    if (!trace)
        throw MeasureError(path + ": cannot write trace");

    trace << "cycle,t_ref_ns,gear,early,phase_ps,code_before,code_after,period_before_ps,"
             "period_after_ps,phase_test,code_test,period_test\n";
    for (size_t cycle = 0; cycle < decisions.size(); ++cycle) {
        const Decision& decision = decisions[cycle];
        const Judgement& judgement = decision.judgement;
        trace << cycle << ',' << fixed(decision.ref_time / nano) << ',' << decision.gear << ','
              << decision.early << ',' << fixed(decision.phase_error / pico) << ','
              << fixed(decision.code_before) << ',' << fixed(decision.code_after) << ','
              << fixed(decision.period_before / pico) << ',' << fixed(decision.period_after / pico)
              << ',' << verdict_name(judgement.phase) << ',' << verdict_name(judgement.code) << ','
              << verdict_name(judgement.period) << '\n';
    }

    trace.close();
    if (!trace)
        throw MeasureError(path + ": write failed");
}

// COMMANDS
void run_period(const Invocation& call, std::ostream& out)
{
    const std::string& name = call.operand(1);
    const Wave wave = read_wave(call.operand(0), {name});

    const Edges edges = find_edges(wave.signal(name), window_of(call), call.number("--threshold"));
    const ClockFigures clock = clock_figures(edges);

    print_figure(out, "freq_mhz", clock.frequency / mega);
    print_figure(out, "period_ps", clock.period / pico);
    print_figure(out, "duty_pct", clock.duty_pct);
    print_count(out, "edges", static_cast<long>(clock.rising_edges));
}

void run_ratio(const Invocation& call, std::ostream& out)
{
    const std::string& fast_name = call.operand(1);
    const std::string& slow_name = call.operand(2);
    const Wave wave = read_wave(call.operand(0), {fast_name, slow_name});
    const Window window = window_of(call);

    const Edges fast = find_edges(wave.signal(fast_name), window, std::nullopt);
    const Edges slow = find_edges(wave.signal(slow_name), window, std::nullopt);
    const RatioFigures ratio = edge_ratio(fast, slow);

    print_figure(out, "ratio", ratio.mean);
    print_count(out, "ratio_min", static_cast<long>(ratio.minimum));
    print_count(out, "ratio_max", static_cast<long>(ratio.maximum));
    print_count(out, "periods", static_cast<long>(ratio.periods));
    print_figure(out, "duty_pct", duty_pct(slow));
}

void run_count(const Invocation& call, std::ostream& out)
{
    const std::string& fast_name = call.operand(1);
    const std::string& slow_name = call.operand(2);
    const size_t expected = count_option(call, "--expect", 0);
    const Wave wave = read_wave(call.operand(0), {fast_name, slow_name});
    const Window window = window_of(call);

    const Edges fast = find_edges(wave.signal(fast_name), window, std::nullopt);
    const Edges slow = find_edges(wave.signal(slow_name), window, std::nullopt);
    const CountFigures count = edge_count(fast, slow, expected);

    print_count(out, "periods", static_cast<long>(count.periods));
    print_count(out, "count_errors", static_cast<long>(count.errors));
    print_count(out, "count_min", static_cast<long>(count.minimum));
    print_count(out, "count_max", static_cast<long>(count.maximum));
}

void run_freq(const Invocation& call, std::ostream& out)
{
    const std::string& name = call.operand(1);
    const std::vector<ScheduleRow> rows = read_schedule(call.operand(2));
    const Wave wave = read_wave(call.operand(0), {name});
    const Signal signal = wave.signal(name);

    for (const ScheduleRow& row : rows) {
        const double frequency = window_frequency(signal, row, freq_minimum_edges, row_name(row));
        out << join_words(row.labels) << ' ' << fixed(frequency / mega) << '\n';
    }
}

void run_dco(const Invocation& call, std::ostream& out)
{
    const std::string& name = call.operand(1);
    const std::vector<ScheduleRow> rows = read_schedule(call.operand(2));

    std::vector<DcoPoint> points;
    for (const ScheduleRow& row : rows)
        points.push_back(dco_code(row));

    const Wave wave = read_wave(call.operand(0), {name});
    const Signal signal = wave.signal(name);

    for (size_t index = 0; index < rows.size(); ++index) {
        DcoPoint& point = points[index];
        const std::string context = "band " + std::to_string(point.band) + " fine " +
                                    std::to_string(point.fine) + ", " + row_name(rows[index]);
        point.mhz = window_frequency(signal, rows[index], dco_minimum_edges, context) / mega;
        out << point.band << ' ' << point.fine << ' ' << fixed(point.mhz) << '\n';
    }

    const DcoFigures figures = analyze_dco(points);
    print_figure(out, "fmin_mhz", figures.fmin_mhz);
    print_figure(out, "fmax_mhz", figures.fmax_mhz);
    print_figure(out, "overlap_pct", figures.overlap_pct);
    print_figure(out, "fine_lsb_ppm", figures.fine_lsb_ppm);
    print_figure(out, "fine_range_ratio", figures.fine_range_ratio);
    if (figures.band0_mhz)
        print_figure(out, "f_band0_mhz", *figures.band0_mhz);
    if (figures.band31_mhz)
        print_figure(out, "f_band31_mhz", *figures.band31_mhz);
}

void run_phase(const Invocation& call, std::ostream& out)
{
    const std::string& ref_name = call.operand(1);
    const std::string& fb_name = call.operand(2);
    const Wave wave = read_wave(call.operand(0), {ref_name, fb_name});

    const std::vector<PhaseSample> samples = measure_phase(wave, ref_name, fb_name, window_of(call));
    for (size_t cycle = 0; cycle < samples.size(); ++cycle)
        out << cycle << ' ' << fixed(samples[cycle].ref_time / nano) << ' '
            << phase_text(samples[cycle]) << '\n';

    print_count(out, "slips", static_cast<long>(count_slips(samples)));
    print_figure(out, "phase_final_ps", final_error(samples) / pico);
    print_figure(out, "phase_max_abs_ps", largest_error(samples) / pico);
}

void run_lock(const Invocation& call, std::ostream& out)
{
    const std::string& ref_name = call.operand(1);
    const std::string& fb_name = call.operand(2);
    const std::string& lock_name = call.operand(3);
    const Wave wave = read_wave(call.operand(0), {ref_name, fb_name, lock_name});
    const double limit = positive_option(call, "--limit-ps", default_limit_ps) * pico;

    const std::vector<PhaseSample> samples = measure_phase(wave, ref_name, fb_name, Window{});
    const Signal lock = wave.signal(lock_name);
    const auto given = call.number("--lock-threshold");
    const double threshold = given ? *given : midpoint_threshold(lock, Window{});

    std::vector<bool> lock_high;
    for (const PhaseSample& sample : samples)
        lock_high.push_back(level_at(lock, sample.ref_time) > threshold);

    if (const auto trace = call.text("--trace"))
        write_trace(*trace, samples, lock_high);

    const LockRun run = final_lock_run(samples, lock_high, limit);
    print_count(out, "ref_cycles", static_cast<long>(samples.size()));
    print_count(out, "locked_cycles", static_cast<long>(run.locked_cycles));
    print_count(out, "lock_cycle", run.lock_cycle);
    print_count(out, "slips", static_cast<long>(count_slips(samples)));
    print_figure(out, "phase_final_ps", final_error(samples) / pico);
}

void run_settle(const Invocation& call, std::ostream& out)
{
    const std::string& ref_name = call.operand(1);
    const std::string& fb_name = call.operand(2);
    const Wave wave = read_wave(call.operand(0), {ref_name, fb_name});
    const double band = positive_option(call, "--band-ps", default_band_ps) * pico;

    const std::vector<PhaseSample> samples = measure_phase(wave, ref_name, fb_name, window_of(call));
    const Settling result = settling(samples, band);

    print_figure(out, "settle_cycles", result.cycles);
    print_figure(out, "settle_ns", result.time / nano);
    print_figure(out, "overshoot_ps", result.overshoot / pico);
    print_figure(out, "phase_initial_ps", result.initial_error / pico);
}

void run_corrections(const Invocation& call, std::ostream& out)
{
    const Wave wave = read_wave(call.operand(0), {call.operand(1), call.operand(2), call.operand(3),
                                                  call.operand(4), call.operand(5),
                                                  *call.text("--gear")});
    const double settle = positive_option(call, "--settle-ns", default_settle_ns) * nano;
    const double limit = positive_option(call, "--phase-limit-ps", default_phase_limit_ps) * pico;

    const std::vector<Decision> decisions = loop_decisions(loop_record(wave, call), settle, limit);
    if (const auto trace = call.text("--trace"))
        write_decisions(*trace, decisions);

    const CorrectionFigures figures = tally_corrections(decisions);
    print_count(out, "decisions", static_cast<long>(figures.decisions));
    print_count(out, "judged", static_cast<long>(figures.judged));
    print_count(out, "unjudged", static_cast<long>(figures.unjudged));
    print_count(out, "unjudged_gear0", static_cast<long>(figures.unjudged_gear0));
    print_count(out, "wrong_corrections", static_cast<long>(figures.wrong_corrections));
    print_count(out, "wrong_phase_signs", static_cast<long>(figures.wrong_phase_signs));
    print_count(out, "wrong_code_steps", static_cast<long>(figures.wrong_code_steps));
    print_count(out, "wrong_period_steps", static_cast<long>(figures.wrong_period_steps));
}

void print_step(std::ostream& out, const StepResponse& response)
{
    print_figure(out, "baseline_ps", response.baseline / pico);
    print_figure(out, "baseline_spread_ps", response.baseline_spread / pico);
    print_figure(out, "step_ps", response.step / pico);
    print_figure(out, "first_crossing_ns", response.first_crossing / nano);
    print_figure(out, "undershoot_ps", response.undershoot / pico);
    print_figure(out, "second_crossing_ns", response.second_crossing / nano);
    print_count(out, "response_cycles", static_cast<long>(response.cycles));
}

void run_step(const Invocation& call, std::ostream& out)
{
    const std::string& ref_name = call.operand(1);
    const std::string& fb_name = call.operand(2);
    const double step_time = *call.number("--step");
    const size_t baseline = count_option(call, "--baseline-cycles", default_baseline_cycles);
    const Wave wave = read_wave(call.operand(0), {ref_name, fb_name});

    Window window;
    if (const auto from = call.number("--from"))
        window.from = *from;
    const std::vector<PhaseSample> samples = measure_phase(wave, ref_name, fb_name, window);
    print_step(out, step_response(samples, step_time, baseline));
}

void run_step_phases(const Invocation& call, std::ostream& out)
{
    const double step_time = *call.number("--step");
    const size_t baseline = count_option(call, "--baseline-cycles", default_baseline_cycles);
    print_step(out, step_response(read_phases(call.operand(0)), step_time, baseline));
}

}

const std::vector<Command>& command_table()
{
    static const std::vector<Command> table = {
        {"period", {"WAVE", "SIGNAL"}, {{"--from", "T"}, {"--to", "T"}, {"--threshold", "V"}}, run_period},
        {"ratio", {"WAVE", "FAST", "SLOW"}, {{"--from", "T"}, {"--to", "T"}}, run_ratio},
        {"count", {"WAVE", "FAST", "SLOW"}, {{"--expect", "N"}, {"--from", "T"}, {"--to", "T"}},
         run_count, {"--expect"}},
        {"freq", {"WAVE", "SIGNAL", "SCHEDULE"}, {}, run_freq},
        {"dco", {"WAVE", "SIGNAL", "SCHEDULE"}, {}, run_dco},
        {"phase", {"WAVE", "REF", "FB"}, {{"--from", "T"}}, run_phase},
        {"lock", {"WAVE", "REF", "FB", "LOCK"},
         {{"--limit-ps", "PS"}, {"--lock-threshold", "V"}, {"--trace", "FILE"}}, run_lock},
        {"settle", {"WAVE", "REF", "FB"}, {{"--from", "T"}, {"--band-ps", "PS"}}, run_settle},
        {"corrections", {"WAVE", "REF", "EARLY", "CODE", "RING", "FB"},
         {{"--gear", "GEAR"}, {"--from", "T"}, {"--settle-ns", "NS"}, {"--phase-limit-ps", "PS"},
          {"--trace", "FILE"}},
         run_corrections, {"--gear"}},
        {"step", {"WAVE", "REF", "FB"},
         {{"--step", "T"}, {"--baseline-cycles", "K"}, {"--from", "T"}}, run_step, {"--step"}},
        {"step-phases", {"FILE"}, {{"--step", "T"}, {"--baseline-cycles", "K"}}, run_step_phases,
         {"--step"}},
    };
    return table;
}

}
