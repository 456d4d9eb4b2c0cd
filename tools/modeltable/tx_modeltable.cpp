#include "modeltable.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return modeltable::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
