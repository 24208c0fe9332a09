// ----------------------------------------------------------------------------
// options.cpp   name=value arguments of a case
// ----------------------------------------------------------------------------
#include "cases/options.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "error.h"

Options::Options(const std::vector<std::string>& arguments) {
    for (const std::string& argument : arguments) {
        auto equals = argument.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == argument.size())
            throw ModelError("argument '" + argument + "' is not name=value");
        std::string name = argument.substr(0, equals);
        if (values_.count(name)) throw ModelError("option '" + name + "' given twice");
        values_[name] = argument.substr(equals + 1);
    }
}

double Options::number(const std::string& name, double fallback) {
    asked_.insert(name);
    auto found = values_.find(name);
    if (found == values_.end()) return fallback;
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end != found->second.c_str() + found->second.size() || errno == ERANGE || !std::isfinite(value))
        throw ModelError("option " + name + "='" + found->second + "' is not a finite number");
    return value;
}

long Options::whole(const std::string& name, long fallback) {
    double value = number(name, static_cast<double>(fallback));
    if (value != std::floor(value) || std::fabs(value) > 1e15) throw ModelError("option " + name + " must be a whole number");
    return static_cast<long>(value);
}

std::string Options::text(const std::string& name, const std::string& fallback) {
    asked_.insert(name);
    auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second;
}

void Options::finish() const {
    for (const auto& entry : values_)
        if (!asked_.count(entry.first)) throw ModelError("unknown option '" + entry.first + "'");
}
