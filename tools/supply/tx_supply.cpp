#include "supply.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return supply::run_supply({argv + 1, argv + argc}, std::cout, std::cerr);
}
