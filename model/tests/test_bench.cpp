// ----------------------------------------------------------------------------
// test_bench.cpp   tests of the logic bench's case file and verdicts
// ----------------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <sstream>

#include "bench.h"
#include "case_file.h"
#include "check.h"

using testing::near;
using testing::raises;
using testing::truth;

namespace {

const std::string header = "format beatspread-logic-bench 1\nparameters model_tt.txt\nseed 7\naperture_ps 5\n";

CaseFile parse(const std::string& text) {
    std::istringstream in(text);
    return parse_case_file(in, "cases/bench.txt");
}

}  // namespace

// ---------------------------------------------------------------- case file
TEST(case_file_reads_cases) {
    CaseFile file = parse(header + "# comment\ncase cold calibration ratio=16 spread=1  # trailing\ncase carry carry\n");
    truth(file.seed == 7, "seed");
    near(file.aperture, 5e-12, 1e-24, "aperture in seconds");
    truth(file.cases.size() == 2 && file.cases[0].name == "cold" && file.cases[0].kind == "calibration", "first case");
    truth(file.cases[0].settings.size() == 2 && file.cases[0].settings[1] == "spread=1", "its settings");
    truth(file.cases[0].line == 6 && file.cases[1].settings.empty(), "line numbers and no settings");
    truth(file.parameters_path() == "cases/model_tt.txt", "parameters beside the case file");
}

TEST(case_file_garbled) {
    raises([] { parse(""); }, "empty");
    raises([] { parse("parameters model_tt.txt\n" + header); }, "format not first");
    raises([] { parse("format beatspread-model 1\n"); }, "another format");
    raises([] { parse(header); }, "no cases");
    raises([] { parse(header + "case a calibration\ncase a carry\n"); }, "a case named twice");
    raises([] { parse(header + "case a\n"); }, "a case with no kind");
    raises([] { parse(header + "cases a carry\n"); }, "unknown record");
    raises([] { parse(header + "seed 8\ncase a carry\n"); }, "seed twice");
    raises([] { parse("format beatspread-logic-bench 1\nparameters p\nseed 1.5\naperture_ps 5\ncase a carry\n"); },
           "seed not whole");
    raises([] { parse("format beatspread-logic-bench 1\nparameters p\nseed 1\naperture_ps five\ncase a carry\n"); },
           "aperture not a number");
    raises([] { parse("format beatspread-logic-bench 1\nseed 1\naperture_ps 5\ncase a carry\n"); }, "no parameters");
    raises([] { read_case_file("no_such_case_file.txt"); }, "missing file");
}

TEST(case_kinds_are_known) {
    truth(std::string(case_kind("calibration").name) == "calibration", "calibration");
    raises([] { case_kind("nocase"); }, "unknown kind");
}

// ---------------------------------------------------------------- verdicts
TEST(outcome_passes_within_limits) {
    Outcome outcome;
    outcome.at_most("count_error", 1, 1);
    outcome.at_least("margin_mv", 0, 0);
    outcome.equal("band", 118, 118);
    outcome.within("error_lsb", -1, -1, 1);
    outcome.show("lock_us", 31.2);
    truth(outcome.passes(), "every limit met");
    truth(outcome.line("cold").find("PASS  cold") == 0, "PASS line: " + outcome.line("cold"));
    truth(outcome.line("cold").find("count_error = 1 (max 1)") != std::string::npos, "figure and its limit");
}

TEST(outcome_fails_beyond_limits) {
    for (double value : {2.0, -0.5, std::numeric_limits<double>::quiet_NaN()}) {
        Outcome outcome;
        outcome.within("count_error", value, 0, 1);
        truth(!outcome.passes(), "fails at " + std::to_string(value));
        truth(outcome.line("swept").find("FAIL") == 0, "FAIL line");
    }
    Outcome failed;
    failed.equal("band", 118, 118);
    failed.fail("no lock");
    truth(!failed.passes(), "a run that stopped short fails");
}

TEST(outcome_without_limits_fails) {
    Outcome outcome;
    outcome.show("lock_us", 31.2);
    truth(!outcome.passes(), "nothing decided");
    raises([] { Outcome().line("empty"); }, "nothing measured");
}

TEST_MAIN
