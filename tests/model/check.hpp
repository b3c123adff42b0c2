// Checks shared by the model's tests.
#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace lanephase::model::test {

extern int passed;
extern int failed;
extern std::string cases;    // tests/cases/model
extern std::string scratch;  // files the tests write

inline void check(bool ok, const std::string& what) {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << '\n';
    }
}

inline bool near(double value, double want, double tolerance) {
    return std::fabs(value - want) <= tolerance;
}

// a figure against its known answer, printed when it misses
inline void check_near(double value, double want, double tolerance, const std::string& what) {
    const bool ok = near(value, want, tolerance);
    if (!ok) std::cout << "  got " << value << ", want " << want << " +- " << tolerance << '\n';
    check(ok, what);
}

// f throws a Failure (an input or run that can't give a figure)
bool fails(const std::function<void()>& f);

// lpmodel run in-process
struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    double figure(const std::string& name) const;
};
Run lpmodel(const std::vector<std::string>& args);

std::string write(const std::string& name, const std::string& text);
std::string read(const std::string& path);

void test_params();
void test_stages();
void test_psd();
void test_figures();
void test_loop();
void test_noise();
void test_bandwidth();
void test_commands();

}  // namespace lanephase::model::test
