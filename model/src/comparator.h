// ----------------------------------------------------------------------------
// comparator.h   clocked comparator on the C1 node
// ----------------------------------------------------------------------------
#pragma once

class Comparator {
public:
    Comparator(double offset, double kick) : offset_(offset), kick_(kick) {}

    // With swap low, above = c1 + vos > vset. With swap high the inputs are exchanged.
    bool decide(double c1, double vset, bool swap) const {
        return swap ? vset + offset_ > c1 : c1 + offset_ > vset;
    }
    double kick() const { return kick_; }

private:
    double offset_, kick_;
};
