#include "flowreport.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return flowreport::run({argv + 1, argv + argc}, std::cout, std::cerr);
}
