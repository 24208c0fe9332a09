// ----------------------------------------------------------------------------
// error.h   error raised by the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

class ModelError : public std::runtime_error {
public:
    explicit ModelError(const std::string& message) : std::runtime_error(message) {}
};
