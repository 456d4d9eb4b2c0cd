#include "linktable.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return linktable::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
