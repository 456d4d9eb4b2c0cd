#include "source.hpp"

int main(int argc, char** argv)
{
    return run_words(std::vector<std::string>(argv + 1, argv + argc));
}
