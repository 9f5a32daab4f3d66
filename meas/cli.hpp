// amelok-meas command line, callable from the tests
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace amelok {

int run_meas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
