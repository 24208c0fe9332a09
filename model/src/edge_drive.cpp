// ----------------------------------------------------------------------------
// edge_drive.cpp   ref and fb driven straight into the logic
// ----------------------------------------------------------------------------
#include "edge_drive.h"

#include <cmath>
#include <limits>

#include "error.h"

EdgeDrive::EdgeDrive(Controller& controller, double fref_hz, EdgeOrder order)
    : controller_(controller), fref_(fref_hz), order_(order) {
    if (!(fref_hz > 0) || !std::isfinite(fref_hz)) throw ModelError("the edge drive needs a positive reference");
}

void EdgeDrive::set_fb(double fb_hz, std::function<double(double)> offset) {
    if (!(fb_hz >= 0) || !std::isfinite(fb_hz)) throw ModelError("the fb source needs a frequency of zero or more");
    fb_hz_ = fb_hz;
    offset_ = std::move(offset);
    fb_index_ = static_cast<long>(std::ceil(ref_time(ref_index_) * fb_hz_));
}

double EdgeDrive::ref_time(long index) const {
    return static_cast<double>(index) / fref_;
}

double EdgeDrive::fb_time(long index) const {
    if (fb_hz_ == 0) return std::numeric_limits<double>::infinity();
    double ideal = static_cast<double>(index) / fb_hz_;
    return offset_ ? ideal + offset_(ideal) : ideal;
}

void EdgeDrive::run(long cycles) {
    const long last = ref_index_ + cycles;
    while (ref_index_ < last) {
        const double ref = ref_time(ref_index_), fb = fb_time(fb_index_);
        const bool fb_next = order_.within(ref, fb) ? order_.fb_first() : fb < ref;
        if (fb_next) {
            if (controller_.controls().divider_rstb) {
                controller_.fb_edge();
                ++fb_passed_;
                if (fb > ref) ++late_;
                if (after_fb) after_fb();
            }
            ++fb_index_;
            continue;
        }

        // fb edges taken out of time order around this edge are counted where time puts them
        const long late = late_;
        late_ = 0;
        controller_.ref_edge();
        by_time_ = fb_passed_ - late + (fb < ref && controller_.controls().divider_rstb ? 1 : 0);
        ++ref_index_;
        if (after_ref) after_ref(ref_index_ - 1);
    }
}
