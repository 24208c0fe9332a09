// ----------------------------------------------------------------------------
// reference.h   reference edges with steps and modulation
// ----------------------------------------------------------------------------
#pragma once

class Reference {
public:
    explicit Reference(double hz, double first_edge = 0.0);

    void phase_step(long cycle, double seconds);
    void frequency_step(long cycle, double hz);
    void modulate(double hz, double seconds);

    double edge(long cycle) const;
    double ideal(long cycle) const { return first_ + static_cast<double>(cycle) * period_; }
    double period() const { return period_; }

private:
    double period_, first_;
    long phase_cycle_ = -1;
    double phase_step_ = 0;
    long frequency_cycle_ = -1;
    double stepped_period_ = 0;
    double modulation_hz_ = 0;
    double modulation_ = 0;
};
