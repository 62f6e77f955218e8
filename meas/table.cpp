#include "table.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>

namespace meas {

// PARSING
std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

double parse_number(const std::string& token, const std::string& where)
{
    // Plain decimal only: strtod alone would also take hex, nan and inf.
    const bool plain = !token.empty() &&
                       token.find_first_not_of("0123456789+-.eE") == std::string::npos;
    char* end = nullptr;
    const double value = plain ? std::strtod(token.c_str(), &end) : 0.0;
    if (!plain || end != token.c_str() + token.size() || !std::isfinite(value))
        throw Error(where + ": not a number: '" + token + "'");
    return value;
}

Table parse_table(const std::string& text, const std::string& source)
{
    Table table;
    std::istringstream lines(text);
    std::string line;
    bool first = true;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::istringstream stream(line);
        const std::vector<std::string> tokens{std::istream_iterator<std::string>(stream), {}};
        if (tokens.empty())
            continue;

        // wr_vecnames header
        if (first && tokens.front() == "time") {
            first = false;
            continue;
        }
        first = false;

        const std::string where = source + ":" + std::to_string(number);
        Row row;
        for (const auto& token : tokens)
            row.push_back(parse_number(token, where));
        if (!table.empty() && row.size() != table.front().size())
            throw Error(where + ": " + std::to_string(row.size()) + " columns, earlier rows have " +
                        std::to_string(table.front().size()));
        table.push_back(row);
    }
    if (table.empty())
        throw Error(source + ": no data");
    return table;
}

Wave wave_from_table(const Table& table, std::size_t time_column, std::size_t value_column,
                     const std::string& source)
{
    Wave wave;
    for (const auto& row : table) {
        if (!wave.t.empty() && row.at(time_column) < wave.t.back())
            throw Error(source + ": time runs backwards at " + number_text(row.at(time_column)));
        wave.t.push_back(row.at(time_column));
        wave.v.push_back(row.at(value_column));
    }
    if (wave.t.size() < 2)
        throw Error(source + ": fewer than 2 samples");
    return wave;
}

// FILES
std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

Table read_table(const std::string& path, std::size_t columns)
{
    Table table = parse_table(read_text(path), path);
    if (table.front().size() != columns)
        throw Error(path + ": " + std::to_string(table.front().size()) + " columns, expected " +
                    std::to_string(columns));
    return table;
}

std::vector<double> read_column(const std::string& path)
{
    std::vector<double> values;
    for (const auto& row : read_table(path, 1))
        values.push_back(row.front());
    return values;
}

Wave read_wave(const std::string& path)
{
    return wave_from_table(read_table(path, 2), 0, 1, path);
}

std::vector<Wave> read_wave_pair(const std::string& path)
{
    const Table table = parse_table(read_text(path), path);
    const std::size_t columns = table.front().size();

    // "t a b" with wr_singlescale
    if (columns == 3)
        return {wave_from_table(table, 0, 1, path), wave_from_table(table, 0, 2, path)};
    if (columns != 4)
        throw Error(path + ": " + std::to_string(columns) + " columns, expected 't a t b'");
    for (const auto& row : table)
        if (row[0] != row[2])
            throw Error(path + ": the two time columns differ at " + number_text(row[0]));
    return {wave_from_table(table, 0, 1, path), wave_from_table(table, 2, 3, path)};
}

}  // namespace meas
