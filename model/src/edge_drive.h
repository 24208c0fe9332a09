// ----------------------------------------------------------------------------
// edge_drive.h   ref and fb driven straight into the logic
// ----------------------------------------------------------------------------
#pragma once

#include <functional>

#include "controller.h"
#include "edge_order.h"

// fb comes from a source of its own rather than the loop, so the logic meets
// any frequency or phase. Edge n of the source falls at n / fb_hz plus the
// offset at that time, and passes only while divider_rstb is high.
class EdgeDrive {
public:
    EdgeDrive(Controller& controller, double fref_hz, EdgeOrder order = EdgeOrder());

    void set_fb(double fb_hz, std::function<double(double)> offset = nullptr);
    void run(long cycles);

    long ref_edges() const { return ref_index_; }
    long fb_passed() const { return fb_passed_; }

    // fb edges passed before the last ref edge in time, whatever order the logic took them in
    long fb_by_time() const { return by_time_; }

    const EdgeOrder& order() const { return order_; }

    std::function<void(long cycle)> after_ref;
    std::function<void()> after_fb;

private:
    double ref_time(long index) const;
    double fb_time(long index) const;

    Controller& controller_;
    double fref_;
    EdgeOrder order_;
    double fb_hz_ = 0;
    std::function<double(double)> offset_;
    long ref_index_ = 0;
    long fb_index_ = 0;
    long fb_passed_ = 0;
    long late_ = 0;       // fb edges passed ahead of the coming ref edge, though later in time
    long by_time_ = 0;
};
