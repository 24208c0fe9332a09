// ----------------------------------------------------------------------------
// check.h   input checks shared by the measurements
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <cstddef>
#include <vector>

namespace measure {

void finite(const std::vector<double>& values, const std::string& name, std::size_t least = 1);
void rising(const std::vector<double>& values, const std::string& name, std::size_t least = 2);
void paired(const std::vector<double>& first, const std::vector<double>& second, const std::string& what);
void uniform(const std::vector<double>& times, const std::string& name);

}  // namespace measure
