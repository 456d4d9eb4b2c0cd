#include "solver.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return solver::run_solver({argv + 1, argv + argc}, std::cout, std::cerr);
}
