// ----------------------------------------------------------------------------
// outcome.h   checks of one case and its result line
// ----------------------------------------------------------------------------
#pragma once

#include <limits>
#include <string>
#include <vector>

struct Check {
    std::string name;
    double value;
    double least = -std::numeric_limits<double>::infinity();
    double most  = std::numeric_limits<double>::infinity();

    bool limited() const;
    bool passes() const;
    std::string text() const;
};

class Outcome {
public:
    void at_least(const std::string& name, double value, double least);
    void at_most(const std::string& name, double value, double most);
    void equal(const std::string& name, double value, double wanted);
    void within(const std::string& name, double value, double least, double most);
    void show(const std::string& name, double value);

    // a run that could not reach the point where it is measured
    void fail(const std::string& reason);

    bool passes() const;
    std::string line(const std::string& name) const;

private:
    std::vector<Check> checks_;
    std::vector<std::string> reasons_;
};
