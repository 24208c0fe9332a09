// ----------------------------------------------------------------------------
// simulator.h   event-driven loop around the control logic
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <functional>
#include <queue>
#include <vector>

#include "comparator.h"
#include "controller.h"
#include "detector.h"
#include "divider.h"
#include "edge_order.h"
#include "filter.h"
#include "oscillator.h"
#include "parameters.h"
#include "pump.h"
#include "reference.h"
#include "vset.h"

// state at a reference edge, as the logic sees it before the edge
struct Sample {
    long   cycle;
    double time;
    double phase;    // ring cycles since the start
    double vctrl;
    double c1;
    int    band;
    bool   locked;
};

struct SimulatorOptions {
    bool   divider_drops = false;    // the chain counts every second edge above divider_fmax_hz
    double pump_step     = 50e-12;   // longest step while a pump output is on
    double piece         = 0.25e-9;  // quadrature piece of the phase integral
    double start_phase   = 0.0;      // cycles the ring is ahead of its stop state when it starts
    double edge_aperture = 0.0;      // ref and fb edges closer than this reach the logic in a random order
    std::uint32_t edge_seed = 1;
};

class Simulator {
public:
    Simulator(const Parameters& parameters, Controller& controller, const Reference& reference,
              SimulatorOptions options = {});

    // a running ring at phase 0 and a counting divider, from the filter state given
    void start_running(const Filter::State& state);

    void run(long cycles);
    void skip(long cycles);

    // an action on the controls at a given time, such as a preset released between edges
    void at(double time, std::function<void()> action);

    double now() const { return now_; }
    long next_cycle() const { return next_cycle_; }
    double phase() const { return ring_; }
    int band() const { return controls_.band; }
    long comparator_firings() const { return firings_; }
    const EdgeOrder& edge_order() const { return order_; }

    Filter& filter() { return filter_; }
    Oscillator& oscillator() { return oscillator_; }
    const VsetDac& vset() const { return vset_; }
    const Pump& pump() const { return pump_; }
    const Reference& reference() const { return reference_; }
    Reference& reference() { return reference_; }

    std::function<void(const Sample&)> on_reference;
    std::function<void(double)> on_fb;

private:
    enum class Kind { detector_reset, fb_edge, ref_edge, scheduled, ring_start, detector_ref, detector_fb };
    struct Event {
        double time;
        Kind   kind;
        long   serial;
        long   tag;      // reference cycle, or the generation that an fb edge or ring start belongs to
        bool   enabled;  // detector enable when the edge left its source
        bool operator>(const Event& other) const;
    };
    struct Cycles {
        double ring    = 0;
        double counted = 0;
    };

    void push(double time, Kind kind, long tag = 0, bool enabled = false);
    void step(double limit);
    void process(const Event& event);
    void apply_controls();
    void update_inputs();
    void fb_to_logic();
    void divider_restarted();
    Cycles integrate(double span) const;
    double frequency_at(double span) const;
    double crossing(double need, double span) const;

    Parameters parameters_;
    Controller& controller_;
    Reference reference_;
    SimulatorOptions options_;

    Filter filter_;
    Oscillator oscillator_;
    Divider divider_;
    Detector detector_;
    Pump pump_;
    Comparator comparator_;
    VsetDac vset_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long serial_ = 0;
    double now_ = 0;
    long next_cycle_ = 0;
    long edges_left_ = 0;

    Controls controls_;
    bool ring_running_ = false;
    long ring_generation_ = 0;
    double ring_ = 0;
    double counted_ = 0;
    long divider_generation_ = 0;
    bool fb_pending_ = false;
    double fb_time_ = 0;
    bool fb_taken_ = false;     // the logic took the pending fb edge before the ref edge ahead of it
    bool fb_deferred_ = false;  // the logic takes the fb edge just past after the next ref edge
    EdgeOrder order_;
    long firings_ = 0;
    std::vector<std::function<void()>> actions_;
};
