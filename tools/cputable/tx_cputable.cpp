#include "cputable.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return cputable::run_command({argv + 1, argv + argc}, std::cout, std::cerr);
}
