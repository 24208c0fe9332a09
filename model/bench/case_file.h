// ----------------------------------------------------------------------------
// case_file.h   the logic bench's case file
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <iosfwd>
#include <string>
#include <vector>

struct CaseLine {
    std::string name;
    std::string kind;
    std::vector<std::string> settings;   // name=value
    int line = 0;
};

struct CaseFile {
    std::string path;
    std::string parameters;   // model parameter file, relative to the case file's folder
    std::uint32_t seed = 0;
    double aperture = 0;      // s
    std::vector<CaseLine> cases;

    std::string parameters_path() const;
};

CaseFile read_case_file(const std::string& path);
CaseFile parse_case_file(std::istream& in, const std::string& path);
