// ----------------------------------------------------------------------------
// rows.h   the model's rows of the specification
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>

#include "cases/options.h"
#include "parameters.h"

int rows_case(const Parameters& parameters, Options& options, std::ostream& figures);
