// ----------------------------------------------------------------------------
// test_file.h   the tt parameter file that the tests read
// ----------------------------------------------------------------------------
#pragma once

#include "parameters.h"

inline Parameters test_file() {
    return Parameters::read(CASES_DIR "/model_tt.txt");
}
