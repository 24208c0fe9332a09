// ----------------------------------------------------------------------------
// trade.h   relock time against jitter over the pump code
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>

#include "cases/options.h"
#include "parameters.h"

int trade_case(const Parameters& parameters, Options& options, std::ostream& figures);
