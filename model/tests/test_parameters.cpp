// ----------------------------------------------------------------------------
// test_parameters.cpp   tests of the parameter file reader
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "check.h"
#include "parameters.h"

using testing::near;
using testing::truth;

namespace {

const std::string real_file = CASES_DIR "/model_tt.txt";

std::string contents() {
    std::ifstream stream(real_file);
    std::stringstream text;
    text << stream.rdbuf();
    if (text.str().empty()) throw testing::Failure{real_file + " is missing or empty"};
    return text.str();
}

// the real file with one change, written beside the test
std::string garbled(const std::string& name, const std::string& from, const std::string& to) {
    std::string text = contents();
    std::regex pattern(from, std::regex::multiline);
    if (!std::regex_search(text, pattern)) throw testing::Failure{"the pattern of " + name + " is not in the file"};
    std::string path = "garbled_" + name + ".txt";
    std::ofstream(path) << std::regex_replace(text, pattern, to, std::regex_constants::format_first_only);
    return path;
}

// the read must fail with a message that names the file and a line
void refused(const std::string& path, const std::string& words) {
    try {
        Parameters::read(path);
    } catch (const ModelError& error) {
        std::string message = error.what();
        truth(message.find(path + ":") == 0, path + ": the message does not name the file: " + message);
        truth(std::regex_search(message, std::regex("^[^:]+:[0-9]+: ")), path + ": the message names no line: " + message);
        truth(message.find(words) != std::string::npos, path + ": expected '" + words + "' in: " + message);
        return;
    }
    throw testing::Failure{path + " was read"};
}

}  // namespace

TEST(reads_the_test_file) {
    Parameters p = Parameters::read(real_file);
    truth(p.corner == "tt", "corner");
    near(p.r1, 9.4e3, 0, "R1");
    near(p.c2, 1.51e-12, 0, "C2");
    near(p.vtoi_pole, 252e6, 0, "V-to-I pole");
    truth(p.band.size() == 25 && p.band.front().code == 64 && p.band.back().code == 255, "band rows");
    truth(p.fine.size() == 15 && p.pump.size() == 24 && p.vset.size() == 2, "table rows");
    truth(p.divider_start_cycles == 2, "start cycles");
    truth(p.has_noise(), "noise rows");
    near(p.pump_headroom_up, 0.150, 0, "up headroom");
    near(p.pump_headroom_down, 0.150, 0, "down headroom");
}

TEST(pump_headroom_is_optional) {
    Parameters swapped = Parameters::read(garbled("headroom_swapped", "^pump_headroom_v .*$", "pump_headroom_v 0.120 0.180"));
    near(swapped.pump_headroom_up, 0.120, 0, "first field is the up source's");
    near(swapped.pump_headroom_down, 0.180, 0, "second is the down sink's");

    Parameters absent = Parameters::read(garbled("headroom_absent", "^pump_headroom_v .*$", ""));
    truth(std::isinf(absent.pump_headroom_up) && std::isinf(absent.pump_headroom_down),
          "without the key the currents fall from the outermost rows");
}

TEST(refuses_a_missing_file) {
    refused("no_such_parameters.txt", "cannot be read");
}

TEST(refuses_unknown_and_missing_keys) {
    refused(garbled("unknown", "^r1_ohm", "r1_ohms"), "unknown key 'r1_ohms'");
    refused(garbled("missing", "^c2_f .*$", ""), "missing key 'c2_f'");
    refused(garbled("missing_table", "^vset .*\n", ""), "'vset' needs 2 rows");
    refused(garbled("twice", "^c1_f .*$", "c1_f 24.2e-12\nc1_f 24.2e-12"), "given twice");
    refused(garbled("first", "^format .*$", "corner tt\nformat beatspread-model 1"), "first record");
    refused(garbled("version", "^format .*$", "format beatspread-model 2"), "format must be");
}

TEST(refuses_garbled_fields) {
    refused(garbled("word", "^r1_ohm .*$", "r1_ohm 9.4k"), "is not a number");
    refused(garbled("infinite", "^c1_f .*$", "c1_f inf"), "not finite");
    refused(garbled("nan", "^leak_a .*$", "leak_a nan"), "not finite");
    refused(garbled("extra", "^c1_f .*$", "c1_f 24.2e-12 1"), "takes 1 fields, not 2");
    refused(garbled("short", "^band  118 .*$", "band 118"), "takes 2 fields, not 1");
    refused(garbled("fraction", "^divider_start_cycles .*$", "divider_start_cycles 2.5"), "whole number");
    refused(garbled("negative", "^r1_ohm .*$", "r1_ohm -9.4e3"), "must be positive");
    refused(garbled("binary", "^corner tt$", "corner tt\n\x01\xff junk"), "unknown key");
    refused(garbled("headroom_short", "^pump_headroom_v .*$", "pump_headroom_v 0.15"), "takes 2 fields, not 1");
    refused(garbled("headroom_zero", "^pump_headroom_v .*$", "pump_headroom_v 0.15 0"), "must be positive");
    refused(garbled("headroom_twice", "^pump_headroom_v .*$", "pump_headroom_v 0.15 0.15\npump_headroom_v 0.1 0.1"),
            "given twice");
}

TEST(refuses_tables_out_of_order) {
    refused(garbled("band_order", "^band  119 .*$", "band  117  4.023912e9"), "band codes must rise");
    refused(garbled("fine_order", "^fine  118  0.350 .*$", "fine  118  0.320  4.017032e9"), "vctrl must rise");
    refused(garbled("pump_split", "^pump   9  0.450 .*$", "pump   9  0.450  3.9780e-5  4.0449e-5\npump   8  0.500  3.5e-5  3.6e-5"),
            "not grouped together");
    refused(garbled("pump_short", "^pump  14  0.325 .*\n^pump  14  0.450 .*$", ""), "needs 2 rows or more");
    refused(garbled("noise_order", "^osc_noise   1e5 .*$", "osc_noise   1e3   -67.83"), "offsets must rise");
    refused(garbled("vset_order", "^vset  255 .*$", "vset    0  0.455"), "vset codes must rise");
}

TEST_MAIN
