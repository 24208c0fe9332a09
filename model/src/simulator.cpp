// ----------------------------------------------------------------------------
// simulator.cpp   event-driven loop around the control logic
// ----------------------------------------------------------------------------
#include "simulator.h"

#include <cmath>
#include <tuple>

#include "error.h"

namespace {

// three-point Gauss-Legendre on [0, 1]
constexpr double nodes[3]   = {0.5 - 0.3872983346207417, 0.5, 0.5 + 0.3872983346207417};
constexpr double weights[3] = {5.0 / 18.0, 8.0 / 18.0, 5.0 / 18.0};

}  // namespace

bool Simulator::Event::operator>(const Event& other) const {
    return std::tie(time, kind, serial) > std::tie(other.time, other.kind, other.serial);
}

Simulator::Simulator(const Parameters& parameters, Controller& controller, const Reference& reference,
                     SimulatorOptions options)
    : parameters_(parameters), controller_(controller), reference_(reference), options_(options),
      filter_(parameters.r1, parameters.c1, parameters.c2, parameters.preset_vctrl_ohm, parameters.preset_c1_ohm,
              parameters.vtoi_pole, parameters.vdd),
      oscillator_(parameters),
      divider_(parameters.divider_delay, parameters.divider_start_cycles, parameters.divider_fmax, options.divider_drops),
      detector_(parameters.pfd_reset, parameters.pfd_offset),
      pump_(parameters),
      comparator_(parameters.vcomp_offset, parameters.vcomp_kick),
      vset_(parameters.vset),
      order_(options.edge_aperture, options.edge_seed) {
    if (reference_.edge(0) < 0) throw ModelError("the first reference edge lies before the start");
    // an fb edge inside the aperture after a ref edge must already be in the queue there
    if (options.edge_aperture >= parameters.divider_delay && options.edge_aperture > 0)
        throw ModelError("the edge aperture must be shorter than the divider's delay");
    push(reference_.edge(0), Kind::ref_edge, 0);
    apply_controls();
}

void Simulator::push(double time, Kind kind, long tag, bool enabled) {
    queue_.push(Event{time, kind, serial_++, tag, enabled});
}

void Simulator::start_running(const Filter::State& state) {
    filter_.set_state(state);
    ring_running_ = true;
    ++ring_generation_;
    ring_ = counted_ = 0.0;
    divider_.release(counted_, controls_.mod);
    divider_restarted();
    update_inputs();
}

void Simulator::divider_restarted() {
    ++divider_generation_;
    fb_pending_ = fb_taken_ = false;
}

void Simulator::at(double time, std::function<void()> action) {
    if (time < now_) throw ModelError("an action cannot be placed in the past");
    actions_.push_back(std::move(action));
    push(time, Kind::scheduled, static_cast<long>(actions_.size()) - 1);
}

// ---------------------------------------------------------------- running
void Simulator::run(long cycles) {
    edges_left_ = cycles;
    while (edges_left_ > 0) {
        if (queue_.empty()) throw ModelError("the event queue ran dry");
        while (now_ < queue_.top().time) step(queue_.top().time);
        Event event = queue_.top();
        queue_.pop();
        process(event);
    }
}

// The logic is idle over the skipped cycles (ring stopped, divider and pump off), so
// only the filter moves, by its exact solution over the whole span.
void Simulator::skip(long cycles) {
    if (ring_running_ || divider_.counting() || detector_.enabled())
        throw ModelError("cycles can be skipped only with the ring, divider and pump stopped");
    // what is left in the queue must be moot: the next reference edge and edges into a disabled detector
    while (!queue_.empty()) {
        Event event = queue_.top();
        queue_.pop();
        bool moot = event.kind == Kind::ref_edge || event.kind == Kind::detector_ref || event.kind == Kind::detector_fb ||
                    event.kind == Kind::detector_reset || (event.kind == Kind::fb_edge && event.tag != divider_generation_) ||
                    (event.kind == Kind::ring_start && event.tag != ring_generation_);
        if (!moot) throw ModelError("cycles can be skipped only with no action pending");
    }
    next_cycle_ += cycles;
    push(reference_.edge(next_cycle_), Kind::ref_edge, next_cycle_);
}

// One step towards limit, ending early where the divider's next edge is found.
void Simulator::step(double limit) {
    double stop = limit;
    if (detector_.up() || detector_.down()) stop = std::min(stop, now_ + options_.pump_step);
    double span = stop - now_;
    Cycles gained = integrate(span);

    if (ring_running_ && divider_.counting() && !fb_pending_ && !fb_deferred_) {
        double need = divider_.target() - counted_;
        if (gained.counted >= need) {
            double edge = now_ + crossing(need, span);
            double fb = edge + divider_.delay();
            push(fb, Kind::fb_edge, divider_generation_);
            fb_pending_ = true;
            fb_time_ = fb;
            if (fb < stop) {
                stop = fb;
                span = stop - now_;
                gained = integrate(span);
            }
        }
    }

    filter_.advance(span);
    ring_ += gained.ring;
    counted_ += gained.counted;
    now_ = stop;
    update_inputs();
}

// ---------------------------------------------------------------- phase integral
double Simulator::frequency_at(double span) const {
    double hz = oscillator_.frequency(controls_.band, filter_.fine_at(span));
    return hz * (1.0 + oscillator_.drift(now_ + span));
}

Simulator::Cycles Simulator::integrate(double span) const {
    Cycles cycles;
    if (!ring_running_ || span <= 0) return cycles;
    int pieces = std::max(1, static_cast<int>(std::ceil(span / options_.piece)));
    double width = span / pieces;
    for (int piece = 0; piece < pieces; ++piece)
        for (int k = 0; k < 3; ++k) {
            double hz = frequency_at((piece + nodes[k]) * width);
            cycles.ring += weights[k] * width * hz;
            cycles.counted += weights[k] * width * divider_.rate(hz);
        }
    return cycles;
}

// time into the step at which the divider has counted need cycles, by safeguarded Newton
double Simulator::crossing(double need, double span) const {
    double low = 0.0, high = span;
    double guess = span * need / std::max(integrate(span).counted, need);
    for (int iteration = 0; iteration < 60; ++iteration) {
        double error = integrate(guess).counted - need;
        if (std::fabs(error) < 1e-9) break;
        (error < 0 ? low : high) = guess;
        double next = guess - error / divider_.rate(frequency_at(guess));
        if (!(next > low && next < high)) next = 0.5 * (low + high);
        if (std::fabs(next - guess) < 1e-17) break;
        guess = next;
    }
    return guess;
}

// ---------------------------------------------------------------- events
void Simulator::process(const Event& event) {
    switch (event.kind) {
    case Kind::detector_reset:
        if (detector_.reset_time() == event.time) {
            detector_.reset();
            update_inputs();
        }
        break;

    case Kind::fb_edge:
        if (event.tag != divider_generation_ || !divider_.counting()) break;
        fb_pending_ = false;
        if (on_fb) on_fb(now_);
        push(now_ + detector_.fb_delay(), Kind::detector_fb, 0, detector_.enabled());
        if (fb_taken_) {
            fb_taken_ = false;
            break;
        }
        if (order_.within(reference_.edge(next_cycle_), now_) && !order_.fb_first()) {
            fb_deferred_ = true;
            break;
        }
        fb_to_logic();
        break;

    case Kind::ref_edge: {
        // the detector takes this edge with the enable it had before the logic answers it
        push(now_ + detector_.ref_delay(), Kind::detector_ref, 0, detector_.enabled());
        const Filter::State& state = filter_.state();
        if (on_reference) on_reference(Sample{event.tag, now_, ring_, state.vctrl, state.c1, controls_.band, controls_.locked});
        if (fb_pending_ && !fb_taken_ && order_.within(now_, fb_time_) && order_.fb_first()) {
            fb_to_logic();
            fb_taken_ = true;
        }
        // A deferred fb edge has passed, so it reaches the logic even where this
        // edge stops the divider.
        const bool deferred = fb_deferred_;
        fb_deferred_ = false;
        controller_.ref_edge();
        apply_controls();
        if (deferred) fb_to_logic();
        next_cycle_ = event.tag + 1;
        push(reference_.edge(next_cycle_), Kind::ref_edge, next_cycle_);
        --edges_left_;
        break;
    }

    case Kind::scheduled:
        actions_.at(static_cast<size_t>(event.tag))();
        apply_controls();
        break;

    case Kind::ring_start:
        if (event.tag != ring_generation_) break;
        // the ring starts from its stop state, on an edge, or ahead of it by start_phase
        ring_running_ = true;
        ring_ = std::ceil(ring_) + options_.start_phase;
        counted_ = std::ceil(counted_) + options_.start_phase;
        break;

    case Kind::detector_ref:
    case Kind::detector_fb:
        if (!event.enabled || !detector_.enabled()) break;
        if (event.kind == Kind::detector_ref)
            detector_.ref_edge(now_);
        else
            detector_.fb_edge(now_);
        if (std::isfinite(detector_.reset_time())) push(detector_.reset_time(), Kind::detector_reset);
        update_inputs();
        break;
    }
}

void Simulator::apply_controls() {
    const Controls before = controls_;
    controls_ = controller_.controls();
    if (controls_.band < 0 || controls_.band > 255 || controls_.icp < 0 || controls_.icp > 15 ||
        controls_.vset_code < 0 || controls_.vset_code > 255)
        throw ModelError("a control code lies outside its range");

    if (controls_.pump_en != before.pump_en) detector_.enable(controls_.pump_en);

    if (controls_.dco_en && !before.dco_en) {
        ++ring_generation_;
        push(now_ + parameters_.osc_start, Kind::ring_start, ring_generation_);
    } else if (!controls_.dco_en && before.dco_en) {
        ++ring_generation_;
        ring_running_ = false;
    }

    if (controls_.divider_rstb && !before.divider_rstb) {
        divider_.release(counted_, controls_.mod);
        divider_restarted();
    } else if (!controls_.divider_rstb && before.divider_rstb) {
        divider_.reset();
        divider_restarted();
    }

    update_inputs();

    // the comparator decides on vcomp_clk's rising edge and kicks C1
    if (controls_.vcomp_clk && !before.vcomp_clk) {
        double threshold = controls_.vset_en ? vset_.volts(controls_.vset_code) : 0.0;
        controller_.set_above(comparator_.decide(filter_.state().c1, threshold, controls_.vcomp_swap));
        filter_.charge_c1(comparator_.kick());
        ++firings_;
        update_inputs();
    }
}

// the logic takes an fb edge and the divider the modulus it answers with
void Simulator::fb_to_logic() {
    controller_.fb_edge();
    apply_controls();
    divider_.load(controls_.mod);
}

void Simulator::update_inputs() {
    const double vctrl = filter_.state().vctrl;
    double current = parameters_.leak + pump_.current(controls_.icp, vctrl, detector_.up(), detector_.down());
    double vset = controls_.vset_en ? vset_.volts(controls_.vset_code) : 0.0;
    filter_.set_inputs(current, controls_.preset, vset);
}
