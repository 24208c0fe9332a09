// ----------------------------------------------------------------------------
// main.cpp   beatspread_model command line
// ----------------------------------------------------------------------------
#include <iostream>
#include <string>
#include <vector>

#include "cases/options.h"
#include "cases/response.h"
#include "cases/rows.h"
#include "cases/sweeps.h"
#include "cases/trade.h"
#include "error.h"
#include "parameters.h"

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << "usage: beatspread_model PARAMS rows|response|trade|calibration|drift [name=value ...]\n";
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
        throw ModelError("unknown case '" + name + "'");
    } catch (const std::exception& error) {
        std::cerr << "beatspread_model: " << error.what() << '\n';
        return 1;
    }
}
