// lpmodel tests: known answers of the model's cycle, its noise and its measurements.
// usage: lpmodel-test CASES_DIR SCRATCH_DIR

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <utility>

#include "check.hpp"
#include "commands.hpp"
#include "table.hpp"

namespace lanephase::model::test {

int passed = 0;
int failed = 0;
std::string cases;
std::string scratch;

bool fails(const std::function<void()>& f) {
    try {
        f();
    } catch (const lanephase::measure::Failure&) {
        return true;
    }
    return false;
}

double Run::figure(const std::string& name) const {
    const auto found = figures.find(name);
    return found == figures.end() ? NAN : found->second;
}

Run lpmodel(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    Run r;
    r.status = run(args, out, err);
    r.out = out.str();
    r.err = err.str();
    std::istringstream lines(r.out);
    for (std::string line; std::getline(lines, line);) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos) continue;
        char* end = nullptr;
        const std::string value = line.substr(eq + 3);
        const double x = std::strtod(value.c_str(), &end);
        if (end != value.c_str() && *end == '\0') r.figures[line.substr(0, eq)] = x;
    }
    return r;
}

std::string write(const std::string& name, const std::string& text) {
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string read(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace lanephase::model::test

int main(int argc, char** argv) {
    namespace t = lanephase::model::test;
    if (argc != 3) {
        std::cerr << "usage: lpmodel-test CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    t::cases = argv[1];
    t::scratch = argv[2];
    const std::pair<const char*, void (*)()> groups[] = {
        {"params", t::test_params}, {"stages", t::test_stages},       {"psd", t::test_psd},
        {"figures", t::test_figures}, {"loop", t::test_loop},         {"noise", t::test_noise},
        {"bandwidth", t::test_bandwidth}, {"commands", t::test_commands}};
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& e) {
            t::check(false, std::string(name) + " threw: " + e.what());
        }
    }
    std::cout << t::passed << " passed, " << t::failed << " failed\n";
    return t::failed == 0 ? 0 : 1;
}
