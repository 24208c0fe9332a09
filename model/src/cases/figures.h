// ----------------------------------------------------------------------------
// figures.h   figures printed as name = number
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>

void print_figure(std::ostream& out, const std::string& name, double value);
void print_note(std::ostream& out, const std::string& text);
