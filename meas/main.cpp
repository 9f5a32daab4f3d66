#include <iostream>

#include "cli.hpp"

int main(int argc, char** argv)
{
    return amelok::run_meas(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
