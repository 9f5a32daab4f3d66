// amelok-meas command line, callable from the tests
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace amelok {

// One figure as a 'name = value' line; a value that is not finite throws
void print(std::ostream& out, const std::string& name, double value);

int run_meas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
