#include "pwl.hpp"

int main(int argc, char** argv)
{
    return run_pwl(std::vector<std::string>(argv + 1, argv + argc));
}
