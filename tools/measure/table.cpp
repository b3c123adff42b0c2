#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace lanephase::measure {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

std::string trim(const std::string& s) {
    const char* space = " \t\r\n";
    const auto first = s.find_first_not_of(space);
    if (first == std::string::npos) return "";
    return s.substr(first, s.find_last_not_of(space) - first + 1);
}

std::vector<std::string> split_space(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> fields;
    for (std::string f; in >> f;) fields.push_back(f);
    return fields;
}

std::vector<std::string> split_comma(const std::string& line) {
    std::vector<std::string> fields;
    std::string::size_type start = 0;
    for (;;) {
        const auto comma = line.find(',', start);
        fields.push_back(trim(line.substr(start, comma - start)));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return fields;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Failure(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Failure(path + ": read error");
    return text.str();
}

bool skippable(const std::string& line) {
    const std::string t = trim(line);
    return t.empty() || t[0] == '#';
}

using Splitter = std::vector<std::string> (*)(const std::string&);

Table parse(const std::string& text, const std::string& source, Splitter split) {
    Table table;
    table.source = source;
    std::istringstream in(text);
    std::string line;
    std::size_t number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        if (skippable(line)) continue;
        const auto fields = split(line);
        const std::string where = source + ":" + std::to_string(number);
        if (!header) {
            for (const auto& name : fields)
                if (name.empty()) throw Failure(where + ": empty column name");
            table.names = fields;
            table.columns.assign(fields.size(), {});
            header = true;
            continue;
        }
        if (fields.size() != table.names.size())
            throw Failure(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                          std::to_string(table.names.size()) + " (truncated or garbled row)");
        for (std::size_t c = 0; c < fields.size(); ++c)
            table.columns[c].push_back(parse_number(fields[c], where));
    }
    if (!header) throw Failure(source + ": no header line");
    if (table.rows() == 0) throw Failure(source + ": no data rows");
    return table;
}

}  // namespace

double parse_number(const std::string& field, const std::string& where) {
    const std::string f = trim(field);
    if (f.empty()) throw Failure(where + ": empty number");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(f.c_str(), &end);
    if (end != f.c_str() + f.size() || errno == ERANGE || !std::isfinite(value))
        throw Failure(where + ": not a number: '" + f + "'");
    return value;
}

const std::vector<double>& Table::column(const std::string& name) const {
    const std::string want = lower(name);
    const std::string candidates[] = {want, "v(" + want + ")", "i(" + want + ")",
                                      want + "#branch"};
    for (const auto& candidate : candidates) {
        long found = -1;
        for (std::size_t c = 0; c < names.size(); ++c) {
            if (lower(names[c]) != candidate) continue;
            if (found >= 0) throw Failure(source + ": column '" + name + "' is ambiguous");
            found = static_cast<long>(c);
        }
        if (found >= 0) return columns[static_cast<std::size_t>(found)];
    }
    throw Failure(source + ": no column '" + name + "'");
}

bool Table::has(const std::string& name) const {
    try {
        column(name);
        return true;
    } catch (const Failure&) {
        return false;
    }
}

Table parse_wrdata(const std::string& text, const std::string& source) {
    Table table = parse(text, source, split_space);
    if (lower(table.names[0]) != "time")
        throw Failure(source + ": first column is '" + table.names[0] + "', not time");
    const auto& time = table.columns[0];
    for (std::size_t k = 1; k < time.size(); ++k)
        if (time[k] < time[k - 1])
            throw Failure(source + ": time goes back at data row " + std::to_string(k + 1));
    if (time.size() < 2) throw Failure(source + ": fewer than two time points");
    return table;
}

Table read_wrdata(const std::string& path) { return parse_wrdata(slurp(path), path); }

Table parse_frequency_data(const std::string& text, const std::string& source) {
    Table table = parse(text, source, split_space);
    if (lower(table.names[0]) != "frequency")
        throw Failure(source + ": first column is '" + table.names[0] + "', not frequency");
    const auto& f = table.columns[0];
    for (std::size_t k = 0; k < f.size(); ++k) {
        if (!(f[k] > 0)) throw Failure(source + ": frequency not positive at data row " +
                                       std::to_string(k + 1));
        if (k > 0 && !(f[k] > f[k - 1]))
            throw Failure(source + ": frequency does not rise at data row " + std::to_string(k + 1));
    }
    if (f.size() < 2) throw Failure(source + ": fewer than two frequencies");
    return table;
}

Table read_frequency_data(const std::string& path) {
    return parse_frequency_data(slurp(path), path);
}

Table parse_csv(const std::string& text, const std::string& source) {
    return parse(text, source, split_comma);
}

Table read_csv(const std::string& path) { return parse_csv(slurp(path), path); }

}  // namespace lanephase::measure
