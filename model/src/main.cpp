// ----------------------------------------------------------------------------
// main.cpp   beatspread_model command line
// ----------------------------------------------------------------------------
#include <iostream>
#include <string>
#include <vector>

#include "cases/figures.h"
#include "cases/options.h"
#include "cases/response.h"
#include "cases/rows.h"
#include "cases/sweeps.h"
#include "cases/tables.h"
#include "cases/trade.h"
#include "cases/settings.h"
#include "error.h"
#include "oscillator.h"
#include "parameters.h"
#include "pump.h"
#include "vset.h"

namespace {

// The file is read and every part built from it, at the three relock ratios, so that a
// writer learns of a table the model cannot use before any case runs.
int check_case(const Parameters& parameters, Options& options, std::ostream& figures) {
    options.finish();
    Oscillator oscillator(parameters);
    Pump pump(parameters);
    VsetDac dac(parameters.vset);
    for (double ratio : {12.8, 16.0, 17.6}) chip_settings(parameters, ratio);
    print_figure(figures, "band_rows", static_cast<double>(parameters.band.size()));
    print_figure(figures, "fine_rows", static_cast<double>(parameters.fine.size()));
    print_figure(figures, "pump_codes", static_cast<double>(pump.codes().size()));
    print_figure(figures, "vset_rows", static_cast<double>(parameters.vset.size()));
    print_figure(figures, "noise_rows", parameters.has_noise() ? 1.0 : 0.0);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << "usage: beatspread_model PARAMS rows|response|trade|calibration|drift|noise|spectrum|check [name=value ...]\n";
        return 2;
    }
    try {
        Parameters parameters = Parameters::read(argv[1]);
        const std::string name = argv[2];
        Options options(std::vector<std::string>(argv + 3, argv + argc));
        if (name == "response") return response_case(parameters, options, std::cout);
        if (name == "rows") return rows_case(parameters, options, std::cout);
        if (name == "trade") return trade_case(parameters, options, std::cout);
        if (name == "calibration") return calibration_case(parameters, options, std::cout);
        if (name == "drift") return drift_case(parameters, options, std::cout);
        if (name == "noise") return noise_case(parameters, options, std::cout);
        if (name == "spectrum") return spectrum_case(parameters, options, std::cout);
        if (name == "check") return check_case(parameters, options, std::cout);
        throw ModelError("unknown case '" + name + "'");
    } catch (const std::exception& error) {
        std::cerr << "beatspread_model: " << error.what() << '\n';
        return 1;
    }
}
