#include "energy.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return measure::run_energy({argv + 1, argv + argc}, std::cout, std::cerr);
}
