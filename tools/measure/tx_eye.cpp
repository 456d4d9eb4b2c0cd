#include "eye.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return measure::run_eye({argv + 1, argv + argc}, std::cout, std::cerr);
}
