// ----------------------------------------------------------------------------
// straight.h   the logic alone, fb from a source of its own
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <vector>

#include "bench.h"
#include "edge_drive.h"
#include "logic.h"

// The search is skipped through the band override, so the lock detector meets
// the source's fb at once.
class Straight {
public:
    Straight(const Bench& bench, double fb_ratio, std::function<double(double)> offset = nullptr);

    void enable(double ratio, bool spread);
    void write_ratio(double ratio);
    void run(long cycles);
    bool run_until(const std::function<bool()>& done, long limit);

    // lowest and highest ratio written so far, the spread's depth taken off the lowest
    double lowest() const { return lowest_; }
    double highest() const { return highest_; }

    Logic logic;
    EdgeDrive drive;

    // a reference edge each: fb edges before it by time, and the count the logic reads
    std::vector<long> counted, read;
    std::vector<bool> locked;
    std::vector<int> moduli;   // an fb edge each

private:
    bool spread_ = false;
    double lowest_ = 0, highest_ = 0;
};

constexpr long count_latency = 2;   // reference edges through the synchroniser and the decode
constexpr int  count_bits    = 16;
