// ----------------------------------------------------------------------------
// slip.cpp   first whole cycle that fb falls behind ref
// ----------------------------------------------------------------------------
#include "measure/slip.h"

#include <algorithm>
#include <cmath>

#include "error.h"

namespace measure {

namespace {

void check_edges(const std::vector<double>& edges, const char* name) {
    for (size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw ModelError(std::string("first slip: a ") + name + " edge is not finite");
        if (k > 0 && edges[k] <= edges[k - 1]) throw ModelError(std::string("first slip: the ") + name + " edges must rise");
    }
}

}  // namespace

long first_slip(const std::vector<double>& ref, const std::vector<double>& fb, long base_edges) {
    if (fb.size() < 2) throw ModelError("first slip: fewer than two fb edges");
    if (base_edges < 1) throw ModelError("first slip: the base needs one ref edge or more");
    check_edges(ref, "ref");
    check_edges(fb, "fb");

    // fb's phase less ref's at every ref edge the fb edges span
    std::vector<long> index;
    std::vector<double> phase;
    for (size_t i = 0; i < ref.size(); ++i) {
        if (ref[i] < fb.front() || ref[i] >= fb.back()) continue;
        size_t j = static_cast<size_t>(std::upper_bound(fb.begin(), fb.end(), ref[i]) - fb.begin()) - 1;
        double part = (ref[i] - fb[j]) / (fb[j + 1] - fb[j]);
        index.push_back(static_cast<long>(i));
        phase.push_back(static_cast<double>(j) + part - static_cast<double>(i));
    }
    if (phase.size() < static_cast<size_t>(base_edges))
        throw ModelError("first slip: fewer ref edges inside the fb edges than the base needs");

    double base = 0.0;
    for (long k = 0; k < base_edges; ++k) base += phase[static_cast<size_t>(k)];
    base /= static_cast<double>(base_edges);

    for (size_t k = 0; k < phase.size(); ++k)
        if (phase[k] <= base - 1.0) return index[k];
    return -1;
}

}  // namespace measure
