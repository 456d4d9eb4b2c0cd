#include "drvmeas.hpp"

#include <cmath>
#include <random>

namespace drvmeas {

namespace {

const double worst = 12.5e-3;
const double sigma = 5.9e-3;

// the replica's groups are drawn after the driver's, and the comparator's devices after those, so
// that adding a group never moves an earlier draw
const std::vector<std::string> driver_groups = {"pup", "pdp", "pun", "pdn"};
const std::vector<std::string> replica_groups = {"rep_pu1", "rep_pu2", "rep_pd"};

// The comparator's cell takes one parameter a pair (its input pair, and its load pairs together),
// which puts plus and minus that value on the pair's two devices: half their difference.
const std::vector<std::string> comparator_pairs = {"cmp_in", "cmp_load"};

Mismatch uniform(const std::string& name, double p_side, double n_side, double replica, double comparator)
{
    Mismatch m{name, {}};
    m.offsets = {{"pup", p_side}, {"pdp", p_side}, {"pun", n_side}, {"pdn", n_side}};
    for (const auto& group : replica_groups)
        m.offsets.push_back({group, replica});
    for (const auto& pair : comparator_pairs)
        m.offsets.push_back({pair, comparator});
    return m;
}

}

std::vector<double> normal_draws(unsigned seed, size_t count)
{
    std::mt19937 engine(seed);
    std::vector<double> out;
    while (out.size() < count) {
        double u1 = (static_cast<double>(engine()) + 0.5) / 4294967296.0;
        double u2 = (static_cast<double>(engine()) + 0.5) / 4294967296.0;
        double radius = std::sqrt(-2 * std::log(u1));
        out.push_back(radius * std::cos(2 * M_PI * u2));
        if (out.size() < count)
            out.push_back(radius * std::sin(2 * M_PI * u2));
    }
    return out;
}

Mismatch mismatch_case(const std::string& name)
{
    // the comparator's pairs at their worst offset in both signs, each sign once with each direction
    // of the driver's P and N sides and of the replica against the driver
    if (name == "nominal")
        return uniform(name, 0, 0, 0, 0);
    if (name == "pn_plus")
        return uniform(name, worst, -worst, 0, worst);
    if (name == "pn_minus")
        return uniform(name, -worst, worst, 0, -worst);
    if (name == "rd_plus")
        return uniform(name, -worst, -worst, worst, -worst);
    if (name == "rd_minus")
        return uniform(name, worst, worst, -worst, worst);
    if (name.size() == 5 && name.rfind("seed", 0) == 0 && name[4] >= '1' && name[4] <= '4') {
        auto groups = driver_groups;
        groups.insert(groups.end(), replica_groups.begin(), replica_groups.end());
        auto draws = normal_draws(static_cast<unsigned>(name[4] - '0'), groups.size() + 2 * comparator_pairs.size());
        Mismatch m{name, {}};
        for (size_t i = 0; i < groups.size(); ++i)
            m.offsets.push_back({groups[i], sigma * draws[i]});
        for (size_t k = 0; k < comparator_pairs.size(); ++k) {
            size_t a = groups.size() + 2 * k;
            m.offsets.push_back({comparator_pairs[k], sigma * (draws[a] - draws[a + 1]) / 2});
        }
        return m;
    }
    throw Failure("unknown mismatch case '" + name + "'");
}

}
