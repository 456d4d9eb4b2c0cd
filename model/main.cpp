#include "runs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return model::tx_model(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
