// ----------------------------------------------------------------------------
// response.h   the loop's response on fixed codes
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>

#include "cases/options.h"
#include "parameters.h"

int response_case(const Parameters& parameters, Options& options, std::ostream& figures);
