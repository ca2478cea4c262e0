#pragma once

#include <Eigen/Dense>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace xtalk::field {

// vacuum permittivity in aF/um, so per-unit-length capacitance comes out in aF/um
constexpr double kEpsilon0 = 8.8541878128;

// dielectric band of the stack, y in um above the substrate
struct Band {
    double bottom = 0.0;
    double top = 0.0;
    double eps_r = 1.0;
};

struct Box {
    double x0 = 0.0;
    double x1 = 0.0;
    double y0 = 0.0;
    double y1 = 0.0;
};

// A plane fills its y range across the whole domain, so its x extent is ignored.
struct Conductor {
    std::string name;
    std::vector<Box> boxes;
    bool plane = false;
};

// The substrate is the bottom boundary (phi = 0) and never a conductor here.
// Bands must tile [0, top of the last band] without gaps; the last band's
// permittivity continues up to the open top.
// A dielectric region replaces the band permittivity inside its box. Its
// edges become grid lines, and it must not cut into a conductor.
struct Region {
    Box box;
    double eps_r = 1.0;
};

struct CrossSection {
    std::vector<Band> bands;
    std::vector<Conductor> conductors;
    std::vector<Region> regions;
};

struct Limits {
    double charge_energy = 0.01;
    double symmetry = 1e-3;
    double plane_row_sum = 1e-9;
    int max_halvings = 2;
    long max_unknowns = 400000;
    double side_margin = 20.0;
    double top_factor = 10.0;
};

struct CheckFigures {
    double worst_charge_energy = 0.0;
    double worst_symmetry = 0.0;
    double worst_dominance_margin = 0.0;
    int halvings = 0;
    long unknowns = 0;
};

// Maxwell capacitance matrix per unit length in aF/um, rows and columns in
// the order of CrossSection::conductors, planes included.
struct Solution {
    Eigen::MatrixXd maxwell;
    Eigen::MatrixXd energy_diagonal;
    CheckFigures checks;
};

class SolveError : public std::runtime_error {
public:
    SolveError(const std::string& message, CheckFigures figures)
        : std::runtime_error(message), figures_(figures) {}
    const CheckFigures& figures() const { return figures_; }

private:
    CheckFigures figures_;
};

Solution solve(const CrossSection& section, const Limits& limits = {});

// Throws std::invalid_argument naming the band or conductor at fault.
void validate(const CrossSection& section);

// Bands must tile the height from the substrate (axis = 0) upwards with
// positive thickness and permittivity. fail, which must throw, is called with
// the first fault.
void validate_bands(const std::vector<Band>& bands, const std::string& axis,
                    const std::function<void(const std::string&)>& fail);

// Grid lines in um, every base cell split into 2^halvings along x and y.
// Node (i, j) is x[i], y[j] with index j * x.size() + i, and owner holds the
// conductor index of each node, kFree for an unknown or kGround on the substrate.
// A section of planes alone spans x from -side_margin to side_margin.
constexpr int kFree = -1;
constexpr int kGround = -2;

struct Grid {
    std::vector<double> x;
    std::vector<double> y;
    std::vector<int> owner;
    std::vector<double> row_eps_r;  // one per row of cells
    struct RegionCells {
        size_t i0, i1, j0, j1;  // cells i0 <= i < i1, j0 <= j < j1
        double eps_r;
    };
    std::vector<RegionCells> regions;

    double cell_eps_r(size_t i, size_t j) const {
        for (const auto& region : regions)
            if (i >= region.i0 && i < region.i1 && j >= region.j0 && j < region.j1) return region.eps_r;
        return row_eps_r[j];
    }
    long unknowns = 0;
};

Grid build_grid(const CrossSection& section, const Limits& limits, int halvings = 0);

// Each check throws std::invalid_argument when it cannot run (shape mismatch,
// a value that is not finite, a diagonal entry that is not positive). Row
// checks report column equal to row. When no entry applies (one conductor for
// symmetry, no line row, no plane row) the check passes with row -1.
struct CheckResult {
    bool pass = false;
    double worst = 0.0;
    int row = -1;
    int column = -1;
};

// worst abs(C_jj - 2W_j) / C_jj, passes when at most limit
CheckResult check_charge_energy(const Eigen::MatrixXd& maxwell, const Eigen::MatrixXd& energy_diagonal,
                                double limit);

// worst abs(C_ij - C_ji) / max(C_ii, C_jj), passes when at most limit
CheckResult check_symmetry(const Eigen::MatrixXd& maxwell, double limit);

// least (C_ii - sum of abs(C_ij) over other line columns) / C_ii over line
// rows, with planes taken as ground, passes when strictly above zero
CheckResult check_dominance(const Eigen::MatrixXd& maxwell, const std::vector<bool>& plane);

// least row sum / C_ii over plane rows, passes when at least -limit
CheckResult check_plane_rows(const Eigen::MatrixXd& maxwell, const std::vector<bool>& plane, double limit);

}  // namespace xtalk::field
