// ----------------------------------------------------------------------------
// parameters.cpp   reader of the model parameter file
// ----------------------------------------------------------------------------
#include "parameters.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "error.h"

namespace {

// ---------------------------------------------------------------- record layout
enum class Kind { scalar, table };

struct Key {
    Kind kind;
    int  fields;
    bool required;
};

const std::map<std::string, Key> keys = {
    {"format",                {Kind::scalar, 2, true}},
    {"corner",                {Kind::scalar, 1, true}},
    {"vdd_v",                 {Kind::scalar, 1, true}},
    {"temp_c",                {Kind::scalar, 1, true}},
    {"wire_f",                {Kind::scalar, 1, true}},
    {"fref_hz",               {Kind::scalar, 1, true}},
    {"r1_ohm",                {Kind::scalar, 1, true}},
    {"c1_f",                  {Kind::scalar, 1, true}},
    {"c2_f",                  {Kind::scalar, 1, true}},
    {"leak_a",                {Kind::scalar, 1, true}},
    {"preset_vctrl_ohm",      {Kind::scalar, 1, true}},
    {"preset_c1_ohm",         {Kind::scalar, 1, true}},
    {"vset",                  {Kind::table,  2, true}},
    {"vcomp_offset_v",        {Kind::scalar, 1, true}},
    {"vcomp_sigma_v",         {Kind::scalar, 1, true}},
    {"vcomp_kick_c",          {Kind::scalar, 1, true}},
    {"vtoi_pole_hz",          {Kind::scalar, 1, true}},
    {"vctrl_mid_v",           {Kind::scalar, 1, true}},
    {"band",                  {Kind::table,  2, true}},
    {"fine",                  {Kind::table,  3, true}},
    {"drift_supply_hz_per_v", {Kind::scalar, 1, true}},
    {"drift_temp_hz_per_c",   {Kind::scalar, 1, true}},
    {"osc_start_s",           {Kind::scalar, 1, true}},
    {"divider_delay_s",       {Kind::scalar, 1, true}},
    {"divider_start_cycles",  {Kind::scalar, 1, true}},
    {"divider_fmax_hz",       {Kind::scalar, 1, true}},
    {"pfd_reset_s",           {Kind::scalar, 1, true}},
    {"pfd_offset_s",          {Kind::scalar, 1, true}},
    {"pump",                  {Kind::table,  4, true}},
    {"pump_headroom_v",       {Kind::scalar, 2, false}},
    {"osc_noise",             {Kind::table,  2, false}},
    {"pump_noise",            {Kind::table,  2, false}},
    {"vtoi_noise",            {Kind::table,  2, false}},
    {"ref_noise",             {Kind::table,  2, false}},
};

struct Record {
    int line;
    std::vector<std::string> fields;
};

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw ModelError(path_ + ":" + std::to_string(line) + ": " + message);
    }

    double number(const Record& record, size_t index) const {
        const std::string& text = record.fields.at(index);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE)
            fail(record.line, "field '" + text + "' is not a number");
        if (!std::isfinite(value))
            fail(record.line, "field '" + text + "' is not finite");
        return value;
    }

    int integer(const Record& record, size_t index, int low, int high) const {
        double value = number(record, index);
        if (value != std::floor(value) || value < low || value > high)
            fail(record.line, "field '" + record.fields.at(index) + "' is not a whole number from " +
                                  std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    double positive(const Record& record, size_t index) const {
        double value = number(record, index);
        if (value <= 0) fail(record.line, "field '" + record.fields.at(index) + "' must be positive");
        return value;
    }

    double not_negative(const Record& record, size_t index) const {
        double value = number(record, index);
        if (value < 0) fail(record.line, "field '" + record.fields.at(index) + "' must not be negative");
        return value;
    }

private:
    std::string path_;
};

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

}  // namespace

// ---------------------------------------------------------------- reading
Parameters Parameters::read(const std::string& path) {
    Reader reader(path);
    std::ifstream stream(path);
    if (!stream) throw ModelError(path + ":0: cannot be read");

    std::map<std::string, Record> scalars;
    std::map<std::string, std::vector<Record>> tables;
    int line_number = 0;
    bool first = true;
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        std::string::size_type hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::vector<std::string> words = split(line);
        if (words.empty()) continue;

        const std::string key = words.front();
        Record record{line_number, std::vector<std::string>(words.begin() + 1, words.end())};
        if (first && key != "format") reader.fail(line_number, "the first record must be 'format beatspread-model 1'");
        first = false;

        auto found = keys.find(key);
        if (found == keys.end()) reader.fail(line_number, "unknown key '" + key + "'");
        if (static_cast<int>(record.fields.size()) != found->second.fields)
            reader.fail(line_number, "'" + key + "' takes " + std::to_string(found->second.fields) + " fields, not " +
                                         std::to_string(record.fields.size()));
        if (found->second.kind == Kind::scalar) {
            if (scalars.count(key)) reader.fail(line_number, "'" + key + "' given twice");
            scalars.emplace(key, record);
        } else {
            tables[key].push_back(record);
        }
    }
    if (stream.bad()) throw ModelError(path + ":" + std::to_string(line_number) + ": read failed");
    if (first) reader.fail(line_number, "the file holds no records");

    for (const auto& [name, key] : keys) {
        bool present = key.kind == Kind::scalar ? scalars.count(name) > 0 : tables.count(name) > 0;
        if (key.required && !present) reader.fail(line_number, "missing key '" + name + "'");
    }

    // ---------------------------------------------------------------- scalars
    const Record& format = scalars.at("format");
    if (format.fields[0] != "beatspread-model" || format.fields[1] != "1")
        reader.fail(format.line, "format must be 'beatspread-model 1'");

    Parameters p;
    p.file   = path;
    p.corner = scalars.at("corner").fields[0];
    auto value    = [&](const char* name) { return reader.number(scalars.at(name), 0); };
    auto positive = [&](const char* name) { return reader.positive(scalars.at(name), 0); };
    auto unsigned_value = [&](const char* name) { return reader.not_negative(scalars.at(name), 0); };

    p.vdd              = positive("vdd_v");
    p.temp_c           = value("temp_c");
    p.wire_f           = unsigned_value("wire_f");
    p.fref             = positive("fref_hz");
    p.r1               = positive("r1_ohm");
    p.c1               = positive("c1_f");
    p.c2               = positive("c2_f");
    p.leak             = value("leak_a");
    p.preset_vctrl_ohm = positive("preset_vctrl_ohm");
    p.preset_c1_ohm    = positive("preset_c1_ohm");
    p.vcomp_offset     = value("vcomp_offset_v");
    p.vcomp_sigma      = unsigned_value("vcomp_sigma_v");
    p.vcomp_kick       = value("vcomp_kick_c");
    p.vtoi_pole        = positive("vtoi_pole_hz");
    p.vctrl_mid        = positive("vctrl_mid_v");
    p.drift_supply     = value("drift_supply_hz_per_v");
    p.drift_temp       = value("drift_temp_hz_per_c");
    p.osc_start        = unsigned_value("osc_start_s");
    p.divider_delay    = unsigned_value("divider_delay_s");
    p.divider_start_cycles = reader.integer(scalars.at("divider_start_cycles"), 0, 0, 1000);
    p.divider_fmax     = positive("divider_fmax_hz");
    p.pfd_reset        = unsigned_value("pfd_reset_s");
    p.pfd_offset       = value("pfd_offset_s");
    if (p.temp_c < -273.15) reader.fail(scalars.at("temp_c").line, "temperature below absolute zero");
    if (scalars.count("pump_headroom_v")) {
        const Record& headroom = scalars.at("pump_headroom_v");
        p.pump_headroom_up   = reader.positive(headroom, 0);
        p.pump_headroom_down = reader.positive(headroom, 1);
    }

    // ---------------------------------------------------------------- tables
    auto rows = [&](const char* name) -> const std::vector<Record>& {
        static const std::vector<Record> none;
        auto found = tables.find(name);
        return found == tables.end() ? none : found->second;
    };
    auto least = [&](const char* name, size_t count) {
        const std::vector<Record>& table = rows(name);
        if (table.size() < count)
            reader.fail(table.back().line, std::string("'") + name + "' needs " + std::to_string(count) +
                                               " rows or more, not " + std::to_string(table.size()));
    };

    least("vset", 2);
    for (const Record& row : rows("vset")) {
        VsetRow entry{reader.integer(row, 0, 0, 255), reader.number(row, 1)};
        if (!p.vset.empty() && entry.code <= p.vset.back().code) reader.fail(row.line, "vset codes must rise");
        p.vset.push_back(entry);
    }

    least("band", 9);
    for (const Record& row : rows("band")) {
        BandRow entry{reader.integer(row, 0, 0, 255), reader.positive(row, 1)};
        if (!p.band.empty() && entry.code <= p.band.back().code) reader.fail(row.line, "band codes must rise");
        p.band.push_back(entry);
    }

    // fine and pump rows come in groups, one a band or code, each with vctrl rising
    auto grouped = [&](const char* name, size_t each, auto make, auto group_of, auto vctrl_of, auto& out) {
        std::set<int> closed;
        size_t count = 0;
        int last_line = 0;
        for (const Record& row : rows(name)) {
            auto entry = make(row);
            bool same = !out.empty() && group_of(out.back()) == group_of(entry);
            if (!same) {
                if (!out.empty()) {
                    if (count < each)
                        reader.fail(last_line, std::string("'") + name + "' group " + std::to_string(group_of(out.back())) +
                                                   " needs " + std::to_string(each) + " rows or more");
                    closed.insert(group_of(out.back()));
                }
                if (closed.count(group_of(entry)))
                    reader.fail(row.line, std::string("'") + name + "' rows of " + std::to_string(group_of(entry)) +
                                              " are not grouped together");
                count = 0;
            } else if (vctrl_of(entry) <= vctrl_of(out.back())) {
                reader.fail(row.line, std::string("'") + name + "' vctrl must rise within a group");
            }
            out.push_back(entry);
            ++count;
            last_line = row.line;
        }
        if (count < each)
            reader.fail(last_line, std::string("'") + name + "' group " + std::to_string(group_of(out.back())) +
                                       " needs " + std::to_string(each) + " rows or more");
    };
    grouped("fine", 3,
            [&](const Record& row) { return FineRow{reader.integer(row, 0, 0, 255), reader.number(row, 1), reader.positive(row, 2)}; },
            [](const FineRow& row) { return row.band; }, [](const FineRow& row) { return row.vctrl; }, p.fine);
    grouped("pump", 2,
            [&](const Record& row) {
                return PumpRow{reader.integer(row, 0, 0, 15), reader.number(row, 1), reader.not_negative(row, 2),
                               reader.not_negative(row, 3)};
            },
            [](const PumpRow& row) { return row.code; }, [](const PumpRow& row) { return row.vctrl; }, p.pump);

    auto noise = [&](const char* name, std::vector<NoiseRow>& out, bool decibels) {
        if (rows(name).empty()) return;
        least(name, 2);
        for (const Record& row : rows(name)) {
            NoiseRow entry{reader.positive(row, 0), decibels ? reader.number(row, 1) : reader.positive(row, 1)};
            if (!out.empty() && entry.offset <= out.back().offset) reader.fail(row.line, std::string("'") + name + "' offsets must rise");
            out.push_back(entry);
        }
    };
    noise("osc_noise", p.osc_noise, true);
    noise("pump_noise", p.pump_noise, false);
    noise("vtoi_noise", p.vtoi_noise, false);
    noise("ref_noise", p.ref_noise, false);
    return p;
}

bool Parameters::has_noise() const {
    return !osc_noise.empty() && !pump_noise.empty() && !vtoi_noise.empty() && !ref_noise.empty();
}
