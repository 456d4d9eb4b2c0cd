#include "calmeas.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return calmeas::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
