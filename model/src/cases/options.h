// ----------------------------------------------------------------------------
// options.h   name=value arguments of a case
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

class Options {
public:
    explicit Options(const std::vector<std::string>& arguments);

    double number(const std::string& name, double fallback);
    long whole(const std::string& name, long fallback);
    std::string text(const std::string& name, const std::string& fallback = "");
    bool given(const std::string& name) const { return values_.count(name) > 0; }

    // every option given must have been asked for
    void finish() const;

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> asked_;
};
