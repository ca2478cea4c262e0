#pragma once

#include <Eigen/Dense>
#include <stdexcept>
#include <string>
#include <vector>

#include "field/cross_section.h"

namespace xtalk::field {

// x runs along the objective line, y across it and z up from the substrate,
// all in um. Bands tile z exactly as in the 2D solver.
struct Box3 {
    double x0 = 0.0;
    double x1 = 0.0;
    double y0 = 0.0;
    double y1 = 0.0;
    double z0 = 0.0;
    double z1 = 0.0;
};

// A plane fills its z range over the whole domain, so its x and y extents
// are ignored.
struct Conductor3 {
    std::string name;
    std::vector<Box3> boxes;
    bool plane = false;
};

struct Region3 {
    Box3 box;
    double eps_r = 1.0;
};

// Every side wall of the domain has zero normal flux. A wall through the
// middle of a conductor is a mirror plane, and a pair of walls through the
// middles of a periodic row is its unit cell. The solve reports the charge
// inside the domain, so the caller applies the symmetry factor.
struct Domain3 {
    double x0 = 0.0;
    double x1 = 0.0;
    double y0 = 0.0;
    double y1 = 0.0;
};

struct Section3 {
    std::vector<Band> bands;  // in z; the last band continues to the open top
    std::vector<Conductor3> conductors;
    std::vector<Region3> regions;
    Domain3 domain;
};

struct Limits3 {
    double charge_energy = 0.01;
    double symmetry = 1e-3;
    long max_unknowns = 1000000;
    double corner_cell = 0.01;  // um, at conductor corners
    double top_factor = 10.0;   // zero-flux top this many stack heights above the highest conductor
    int max_iterations = 5000;  // conjugate gradient, per right-hand side
    double tolerance = 1e-9;    // relative residual of each right-hand side
    double grading = 0.3;       // cell growth per um of distance from a corner, so a ratio of about 1.3
};

struct Figures3 {
    long unknowns = 0;
    std::vector<int> iterations;   // per driven conductor
    std::vector<double> residuals; // relative, per driven conductor
    double worst_charge_energy = 0.0;
    double worst_symmetry = 0.0;
    double worst_dominance_margin = 0.0;
    double seconds = 0.0;
    double megabytes = 0.0;  // matrix and preconditioner
};

// rows(k, j) is the charge on conductor j in aF with conductor driven[k] at
// 1 V and every other at 0 V, planes included, inside the domain.
struct Solution3 {
    std::vector<int> driven;
    Eigen::MatrixXd rows;
    Eigen::VectorXd twice_energy;  // per driven conductor, aF
    Figures3 figures;
};

class Solve3Error : public std::runtime_error {
public:
    Solve3Error(const std::string& message, Figures3 figures)
        : std::runtime_error(message), figures_(std::move(figures)) {}
    const Figures3& figures() const { return figures_; }

private:
    Figures3 figures_;
};

// Throws std::invalid_argument naming the band, conductor or region at fault.
void validate(const Section3& section);

// Grid lines in um. Node (i, j, k) is x[i], y[j], z[k] with index
// (k * y.size() + j) * x.size() + i. The nodes at z = 0 are the substrate.
struct Grid3 {
    std::vector<double> x;
    std::vector<double> y;
    std::vector<double> z;
    std::vector<double> layer_eps_r;  // one per layer of cells in z
    struct RegionCells {
        size_t i0, i1, j0, j1, k0, k1;  // cells i0 <= i < i1, j0 <= j < j1, k0 <= k < k1
        double eps_r;
    };
    std::vector<RegionCells> regions;  // the first that holds a cell sets its permittivity
    struct ConductorNodes {
        size_t i0, i1, j0, j1, k0, k1;  // nodes i0 <= i <= i1, j0 <= j <= j1, k0 <= k <= k1
        int conductor;
    };
    std::vector<ConductorNodes> conductor_nodes;  // one per box
    long nodes = 0;
    long unknowns = 0;

    double cell_eps_r(size_t i, size_t j, size_t k) const;
};

// Validates the section and the grid limits and counts the unknowns without
// allocating anything per node. Regions are clipped to the domain.
Grid3 build_grid3(const Section3& section, const Limits3& limits);

// Checks on the rows of a Solution3. Each returns the conductor indices of
// its worst entry in row and column, and throws std::invalid_argument when it
// cannot run (shape mismatch, a driven index out of range or repeated, a
// value that is not finite, a driven diagonal that is not positive).

// worst abs(C_jj - 2W_j) / C_jj over driven j, passes when at most limit
CheckResult check_driven_charge_energy(const Eigen::MatrixXd& rows, const std::vector<int>& driven,
                                       const Eigen::VectorXd& twice_energy, double limit);

// worst abs(C_ij - C_ji) / max(C_ii, C_jj) over driven pairs, passes when at most limit
CheckResult check_driven_symmetry(const Eigen::MatrixXd& rows, const std::vector<int>& driven, double limit);

// least (C_ii - sum of abs(C_ij) over other line conductors) / C_ii over
// driven line rows, planes and the substrate taken as ground, passes when
// strictly above zero
CheckResult check_driven_dominance(const Eigen::MatrixXd& rows, const std::vector<int>& driven,
                                   const std::vector<bool>& plane);

// Solves with each conductor of driven at 1 V in turn. Throws Solve3Error
// with the figures when the grid needs more than max_unknowns, a right-hand
// side does not converge within max_iterations, or a check fails: charge
// against energy, symmetry between driven pairs, dominance of driven line
// rows with planes as ground.
Solution3 solve3d(const Section3& section, const std::vector<int>& driven, const Limits3& limits = {});

}  // namespace xtalk::field
