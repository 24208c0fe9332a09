// ----------------------------------------------------------------------------
// main.cpp   logic_bench command line
// ----------------------------------------------------------------------------
#include <cstdio>
#include <ctime>
#include <iostream>
#include <string>

#include "bench.h"
#include "case_file.h"
#include "error.h"

namespace {

// every setting of every case is read before the first case runs
void check_settings(const CaseFile& file, const CaseLine& line) {
    const std::string where = file.path + ":" + std::to_string(line.line);
    try {
        const CaseKind& kind = case_kind(line.kind);
        Options settings(line.settings);
        for (const std::string& key : kind.keys) settings.number(key, 0);
        settings.finish();
    } catch (const ModelError& error) {
        throw ModelError(where + ": " + error.what());
    }
}

double cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: logic_bench CASEFILE\n";
        return 2;
    }
    try {
        const CaseFile file = read_case_file(argv[1]);
        for (const CaseLine& line : file.cases) check_settings(file, line);
        Bench bench;
        bench.parameters = Parameters::read(file.parameters_path());
        bench.seed = file.seed;
        bench.aperture = file.aperture;

        // A case whose run raises a model error has failed, and the bench goes on.
        int failures = 0;
        for (const CaseLine& line : file.cases) {
            const double start = cpu_seconds();
            Options settings(line.settings);
            Outcome outcome;
            try {
                outcome = case_kind(line.kind).run(bench, settings);
            } catch (const ModelError& error) {
                outcome = Outcome();
                outcome.fail(std::string("error: ") + error.what());
            }
            if (!outcome.passes()) ++failures;
            char seconds[32];
            std::snprintf(seconds, sizeof seconds, "%.2f", cpu_seconds() - start);
            std::cout << outcome.line(line.name) << "  [" << seconds << " s]\n" << std::flush;
        }
        std::cout << "failures = " << failures << '\n';
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << '\n';
        return 1;
    }
}
