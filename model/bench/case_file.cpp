// ----------------------------------------------------------------------------
// case_file.cpp   the logic bench's case file
// ----------------------------------------------------------------------------
#include "case_file.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"

namespace {

constexpr const char* format_name = "beatspread-logic-bench";

double finite_number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw ModelError(where + ": '" + text + "' is not a finite number");
    return value;
}

}  // namespace

std::string CaseFile::parameters_path() const {
    if (!parameters.empty() && parameters.front() == '/') return parameters;
    auto slash = path.rfind('/');
    return slash == std::string::npos ? parameters : path.substr(0, slash + 1) + parameters;
}

CaseFile read_case_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ModelError(path + ": cannot be read");
    return parse_case_file(in, path);
}

CaseFile parse_case_file(std::istream& in, const std::string& path) {
    CaseFile file;
    file.path = path;
    bool format = false, seed = false, aperture = false;
    std::set<std::string> names;
    std::string text;
    for (int number = 1; std::getline(in, text); ++number) {
        const std::string where = path + ":" + std::to_string(number);
        text = text.substr(0, text.find('#'));
        std::istringstream fields(text);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;

        const std::string& key = words.front();
        if (!format && key != "format") throw ModelError(where + ": the first record must be 'format " + format_name + " 1'");
        if (key == "format") {
            if (format || words.size() != 3 || words[1] != format_name || words[2] != "1")
                throw ModelError(where + ": expected 'format " + format_name + " 1' once, first");
            format = true;
        } else if (key == "parameters") {
            if (!file.parameters.empty() || words.size() != 2) throw ModelError(where + ": expected 'parameters FILE' once");
            file.parameters = words[1];
        } else if (key == "seed") {
            double value = words.size() == 2 ? finite_number(words[1], where) : -1;
            if (seed || value < 0 || value > 4294967295.0 || value != std::floor(value))
                throw ModelError(where + ": expected 'seed N' once, a whole number of 32 bits");
            file.seed = static_cast<std::uint32_t>(value);
            seed = true;
        } else if (key == "aperture_ps") {
            double value = words.size() == 2 ? finite_number(words[1], where) : -1;
            if (aperture || value < 0) throw ModelError(where + ": expected 'aperture_ps VALUE' once, zero or more");
            file.aperture = value * 1e-12;
            aperture = true;
        } else if (key == "case") {
            if (words.size() < 3) throw ModelError(where + ": expected 'case NAME KIND [name=value ...]'");
            if (!names.insert(words[1]).second) throw ModelError(where + ": case '" + words[1] + "' named twice");
            file.cases.push_back(CaseLine{words[1], words[2], std::vector<std::string>(words.begin() + 3, words.end()), number});
        } else {
            throw ModelError(where + ": unknown record '" + key + "'");
        }
    }
    if (!format) throw ModelError(path + ": empty, or no format record");
    if (file.parameters.empty()) throw ModelError(path + ": no parameters record");
    if (!seed) throw ModelError(path + ": no seed record");
    if (!aperture) throw ModelError(path + ": no aperture_ps record");
    if (file.cases.empty()) throw ModelError(path + ": no cases");
    return file;
}
