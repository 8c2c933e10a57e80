#include "check.hpp"
#include "synth.hpp"

#include "meas/schedule.hpp"

#include <string>

namespace {

std::string schedule_with(const std::string& text)
{
    const std::string path = synth::scratch_file("schedule.txt");
    synth::write_text(path, text);
    return path;
}

}

TEST_CASE(schedule_reads_rows_and_comments)
{
    const auto rows = meas::read_schedule(synth::case_file("schedule_comments.txt"));

    CHECK(rows.size() == 2);
    CHECK(rows[0].line == 3);
    CHECK_NEAR(rows[0].window.from, 1e-9, 1e-24);
    CHECK_NEAR(rows[0].window.to, 21e-9, 1e-24);
    CHECK(rows[0].labels == (std::vector<std::string>{"band", "0"}));
    CHECK(rows[1].line == 4);
    CHECK(rows[1].labels == (std::vector<std::string>{"band", "1"}));
}

TEST_CASE(schedule_missing_file_fails)
{
    CHECK_THROWS(meas::read_schedule(synth::case_file("no_such_schedule.txt")));
}

TEST_CASE(schedule_garbled_rows_fail)
{
    CHECK_THROWS(meas::read_schedule(schedule_with("1e-9 2e-9\n")));
    CHECK_THROWS(meas::read_schedule(schedule_with("1e-9 2e-9x band\n")));
    CHECK_THROWS(meas::read_schedule(schedule_with("2e-9 1e-9 band\n")));
    CHECK_THROWS(meas::read_schedule(schedule_with("# nothing here\n\n")));
}
