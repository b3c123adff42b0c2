// lpmodel command line, callable in-process by the tests.
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lanephase::model {

extern const char* const usage;

// Exit status: 0 figures printed, 1 the model failed, 2 bad command line.
int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace lanephase::model
