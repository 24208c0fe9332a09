// ----------------------------------------------------------------------------
// no_band.cpp   calibration towards a target outside the bands
// ----------------------------------------------------------------------------
#include "bench.h"
#include "cases/settings.h"
#include "error.h"
#include "measure/lock.h"
#include "oscillator.h"
#include "watch.h"

namespace {

// four searches and their lock waits, with room to spare
constexpr long start_limit = 120000;
constexpr long after       = 1024;

}  // namespace

Outcome no_band_case(const Bench& bench, Options& options) {
    const double ratio = options.number("ratio", 16);
    const double scale = options.number("band_scale", 1);
    const double shift = options.number("band_shift_hz", 0);
    options.finish();

    // every band moved alike, so that the target lies beyond band 0 or band 255
    Parameters p = bench.parameters;
    for (BandRow& row : p.band) row.hz = row.hz * scale + shift;
    for (FineRow& row : p.fine) row.hz = row.hz * scale + shift;
    Oscillator oscillator(p);
    const double target = ratio * p.fref;
    if (target >= oscillator.band_frequency(0) && target <= oscillator.band_frequency(255))
        throw ModelError("no_band: the target lies within the moved bands");

    Run run(p, chip_settings(p, ratio), bench.options());
    run.start(false, false, start_limit);
    run.watch.run(after);

    long open = 0;
    for (const Cycle& cycle : run.watch.cycles) open += cycle.buffer_en;
    Logic& logic = run.chip.logic;
    Outcome outcome;
    outcome.equal("state", logic.state(), Chip::failed);
    outcome.equal("failed_bit", (logic.read(Logic::status) & Logic::calibration_failed) != 0, 1);
    outcome.equal("alarm", logic.controls().alarm, 1);
    outcome.equal("gate_open_cycles", static_cast<double>(open), 0);
    outcome.equal("locks", static_cast<double>(measure::lock_flags(run.watch.locked()).rises), 0);
    return outcome;
}
