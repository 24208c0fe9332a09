// ----------------------------------------------------------------------------
// outcome.cpp   checks of one case and its result line
// ----------------------------------------------------------------------------
#include "outcome.h"

#include <cmath>
#include <cstdio>

#include "error.h"

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

bool Check::limited() const {
    return std::isfinite(least) || std::isfinite(most);
}

bool Check::passes() const {
    return std::isfinite(value) && value >= least && value <= most;
}

std::string Check::text() const {
    std::string out = name + " = " + number(value);
    if (least == most)
        out += " (= " + number(least) + ")";
    else if (std::isfinite(least) && std::isfinite(most))
        out += " (" + number(least) + " to " + number(most) + ")";
    else if (std::isfinite(least))
        out += " (min " + number(least) + ")";
    else if (std::isfinite(most))
        out += " (max " + number(most) + ")";
    return out;
}

void Outcome::at_least(const std::string& name, double value, double least) {
    checks_.push_back(Check{name, value, least});
}

void Outcome::at_most(const std::string& name, double value, double most) {
    checks_.push_back(Check{name, value, -std::numeric_limits<double>::infinity(), most});
}

void Outcome::equal(const std::string& name, double value, double wanted) {
    checks_.push_back(Check{name, value, wanted, wanted});
}

void Outcome::within(const std::string& name, double value, double least, double most) {
    checks_.push_back(Check{name, value, least, most});
}

void Outcome::show(const std::string& name, double value) {
    checks_.push_back(Check{name, value});
}

void Outcome::fail(const std::string& reason) {
    reasons_.push_back(reason);
}

// A case with no limited check has decided nothing, and fails.
bool Outcome::passes() const {
    if (!reasons_.empty()) return false;
    bool limited = false;
    for (const Check& check : checks_) {
        if (check.limited()) limited = true;
        if (!check.passes()) return false;
    }
    return limited;
}

std::string Outcome::line(const std::string& name) const {
    std::string out = std::string(passes() ? "PASS" : "FAIL") + "  " + name;
    if (out.size() < 26) out.resize(26, ' ');
    std::string details;
    for (const std::string& reason : reasons_) details += (details.empty() ? "" : "; ") + reason;
    for (const Check& check : checks_) details += (details.empty() ? "" : "; ") + check.text();
    if (details.empty()) throw ModelError("case " + name + " measured nothing");
    return out + "  " + details;
}
