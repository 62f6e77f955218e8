#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Row = std::vector<double>;
using Table = std::vector<Row>;

struct Wave {
    std::vector<double> t;
    std::vector<double> v;
};

// PARSING
std::string number_text(double value);
double parse_number(const std::string& token, const std::string& where);
Table parse_table(const std::string& text, const std::string& source);
Wave wave_from_table(const Table& table, std::size_t time_column, std::size_t value_column,
                     const std::string& source);

// FILES
std::string read_text(const std::string& path);
Table read_table(const std::string& path, std::size_t columns);
std::vector<double> read_column(const std::string& path);
Wave read_wave(const std::string& path);
std::vector<Wave> read_wave_pair(const std::string& path);

}  // namespace meas
