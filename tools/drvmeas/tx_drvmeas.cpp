#include "drvmeas.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return drvmeas::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
