#include "check.hpp"
#include "synth.hpp"

#include "meas/wave.hpp"

using meas::read_wave;
using synth::case_file;

// ngspice_pulse.txt was written by ngspice wrdata (numdgt 12) from
// v(a) = pulse(0 1.8 1n 100p 100p 4.9n 10n) and v(b) = pulse(0 1.8 2n 100p 100p 0.9n 4n)
TEST_CASE(wave_reads_ngspice_wrdata)
{
    const meas::Wave wave = read_wave(case_file("ngspice_pulse.txt"), {"v(b)"});

    CHECK(wave.time.size() == 222);
    CHECK(wave.columns.size() == 1);
    CHECK_NEAR(wave.start(), 0, 0);
    CHECK_NEAR(wave.end(), 30e-9, 1e-21);
    CHECK_NEAR(wave.signal("v(b)").value.back(), 0, 1e-12);
}

TEST_CASE(wave_keeps_requested_order)
{
    const meas::Wave wave = read_wave(case_file("ngspice_pulse.txt"), {"v(b)", "v(a)"});

    CHECK(wave.names.size() == 2);
    CHECK_NEAR(wave.time[13], 1.07e-9, 1e-21);
    CHECK_NEAR(wave.signal("v(a)").value[13], 1.26, 1e-12);
    CHECK_NEAR(wave.signal("v(b)").value[13], 0, 1e-12);
}

TEST_CASE(wave_missing_file_fails)
{
    CHECK_THROWS(read_wave(case_file("no_such_wave.txt"), {"v(a)"}));
}

TEST_CASE(wave_unknown_signal_fails)
{
    CHECK_THROWS(read_wave(case_file("ngspice_pulse.txt"), {"v(c)"}));
    CHECK_THROWS(read_wave(case_file("ngspice_pulse.txt"), {"V(a)"}));
    CHECK_THROWS(read_wave(case_file("ngspice_pulse.txt"), {"time"}));
}

TEST_CASE(wave_garbled_lines_fail)
{
    CHECK_THROWS(read_wave(case_file("short_row.txt"), {"v(a)"}));
    CHECK_THROWS(read_wave(case_file("bad_number.txt"), {"v(b)"}));
    CHECK_THROWS(read_wave(case_file("blank_line.txt"), {"v(a)"}));
}

TEST_CASE(wave_nan_fails)
{
    CHECK_THROWS(read_wave(case_file("nan_value.txt"), {"v(a)"}));
}

TEST_CASE(wave_without_header_fails)
{
    CHECK_THROWS(read_wave(case_file("no_header.txt"), {"v(a)"}));
}

TEST_CASE(wave_too_few_points_fails)
{
    CHECK_THROWS(read_wave(case_file("one_point.txt"), {"v(a)"}));
}

TEST_CASE(wave_time_backwards_fails)
{
    CHECK_THROWS(read_wave(case_file("time_backwards.txt"), {"v(a)"}));
}
