#pragma once

#include "runs.hpp"

#include <functional>
#include <string>

namespace model {

// the message of the Failure that an action throws, or "" when it throws none
inline std::string failure_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Failure& problem) {
        return problem.what();
    }
    return "";
}

}  // namespace model
