// ----------------------------------------------------------------------------
// figures.cpp   figures printed as name = number
// ----------------------------------------------------------------------------
#include "cases/figures.h"

#include <cmath>
#include <cstdio>
#include <ostream>

#include "error.h"

void print_figure(std::ostream& out, const std::string& name, double value) {
    if (!std::isfinite(value)) throw ModelError("figure " + name + " is not a number");
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << '\n' << std::flush;
}

void print_note(std::ostream& out, const std::string& text) {
    out << "note: " << text << '\n' << std::flush;
}
