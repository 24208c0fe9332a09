// ----------------------------------------------------------------------------
// edge_order.h   order of nearly coincident ref and fb edges
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>

// A synchroniser's first flop takes the old or the new value of a bit that
// changes within its aperture. Edges closer than the aperture therefore reach
// the logic in an order drawn at random, from a fixed seed.
class EdgeOrder {
public:
    explicit EdgeOrder(double aperture = 0.0, std::uint32_t seed = 1);

    bool within(double ref_time, double fb_time) const;
    bool fb_first();

    double aperture() const { return aperture_; }
    long draws() const { return draws_; }
    long fb_firsts() const { return fb_firsts_; }

private:
    double aperture_;
    std::mt19937 random_;
    long draws_ = 0;
    long fb_firsts_ = 0;
};
