#include "drvcheck.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return drvcheck::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
