#include "netcheck.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return netcheck::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
