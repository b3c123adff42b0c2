// Waveform and CSV tables read by lpmeasure.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace lanephase::measure {

// Any input or measurement that cannot give a figure.
struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    // Exact name, else v(name), i(name) or name#branch (case-insensitive).
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
};

// Text of ngspice `wrdata` with wr_singlescale and wr_vecnames: a header of
// names, then whitespace-separated numbers; the first column is time.
// Blank lines and lines starting with '#' are skipped.
Table parse_wrdata(const std::string& text, const std::string& source);
Table read_wrdata(const std::string& path);

// The same layout from a .noise analysis: the first column is frequency, rising.
Table parse_frequency_data(const std::string& text, const std::string& source);
Table read_frequency_data(const std::string& path);

// Comma-separated table with a header line of names.
Table parse_csv(const std::string& text, const std::string& source);
Table read_csv(const std::string& path);

// Strict number: the whole field, finite.
double parse_number(const std::string& field, const std::string& where);

}  // namespace lanephase::measure
