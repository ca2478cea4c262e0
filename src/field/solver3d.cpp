#include "field/solver3d.h"

#include <Eigen/IterativeLinearSolvers>
#include <Eigen/Sparse>
#include <chrono>
#include <climits>
#include <cmath>
#include <sstream>

namespace xtalk::field {
namespace {

void require_driven(const std::vector<int>& driven, size_t conductors, const std::string& where) {
    if (driven.empty()) throw std::invalid_argument(where + ": no driven conductor");
    std::vector<bool> seen(conductors, false);
    for (int index : driven) {
        if (index < 0 || static_cast<size_t>(index) >= conductors)
            throw std::invalid_argument(where + ": driven conductor " + std::to_string(index) + " is out of range (" +
                                        std::to_string(conductors) + " conductors)");
        if (seen[static_cast<size_t>(index)])
            throw std::invalid_argument(where + ": driven conductor " + std::to_string(index) + " is repeated");
        seen[static_cast<size_t>(index)] = true;
    }
}

void require_rows(const Eigen::MatrixXd& rows, const std::vector<int>& driven, const std::string& check) {
    if (rows.rows() != static_cast<Eigen::Index>(driven.size()) || rows.cols() == 0)
        throw std::invalid_argument(check + ": " + std::to_string(rows.rows()) + " x " + std::to_string(rows.cols()) +
                                    " rows for " + std::to_string(driven.size()) + " driven conductors");
    require_driven(driven, static_cast<size_t>(rows.cols()), check);
    if (!rows.allFinite()) throw std::invalid_argument(check + ": a charge is not finite");
}

// C between driven conductors, entry (a, b) the charge on driven[a] with
// driven[b] at 1 V
Eigen::MatrixXd driven_block(const Eigen::MatrixXd& rows, const std::vector<int>& driven) {
    Eigen::Index count = static_cast<Eigen::Index>(driven.size());
    Eigen::MatrixXd block(count, count);
    for (Eigen::Index a = 0; a < count; ++a)
        for (Eigen::Index b = 0; b < count; ++b) block(a, b) = rows(b, driven[static_cast<size_t>(a)]);
    return block;
}

CheckResult to_conductors(CheckResult result, const std::vector<int>& driven) {
    if (result.row >= 0) result.row = driven[static_cast<size_t>(result.row)];
    if (result.column >= 0) result.column = driven[static_cast<size_t>(result.column)];
    return result;
}

void require_limits(const Limits3& limits) {
    auto positive = [](double value) { return std::isfinite(value) && value > 0.0; };
    if (!positive(limits.charge_energy) || !std::isfinite(limits.symmetry) || limits.symmetry < 0.0 ||
        limits.max_unknowns <= 0 || !positive(limits.corner_cell) || !positive(limits.top_factor) ||
        limits.max_iterations <= 0 || !positive(limits.tolerance) || !positive(limits.grading) || limits.grading > 1.0)
        throw std::invalid_argument("3D solve: a limit is negative, zero or not finite, or grading is above 1");
}

std::string conductor_name(const Section3& section, int index) {
    if (index < 0) return "none";
    const std::string& name = section.conductors[static_cast<size_t>(index)].name;
    return name.empty() ? "#" + std::to_string(index) : "'" + name + "'";
}

std::string describe(const Figures3& figures) {
    std::ostringstream text;
    text << "figures: unknowns " << figures.unknowns << ", iterations";
    for (int count : figures.iterations) text << " " << count;
    text << ", residuals";
    for (double residual : figures.residuals) text << " " << residual;
    text << ", charge/energy " << figures.worst_charge_energy << ", symmetry " << figures.worst_symmetry
         << ", dominance margin " << figures.worst_dominance_margin << ", " << figures.seconds << " s, "
         << figures.megabytes << " MB";
    return text.str();
}

double megabytes(const Eigen::SparseMatrix<double>& matrix) {
    double bytes = static_cast<double>(matrix.nonZeros()) * (sizeof(double) + sizeof(int)) +
                   static_cast<double>(matrix.outerSize() + 1) * sizeof(int);
    return bytes / (1024.0 * 1024.0);
}

// The grid's own node order, not Eigen's default AMD ordering: on a met2 line
// under met3 crossings (40k unknowns) it needs 323 iterations against 1,363,
// with the same charges.
using Preconditioner = Eigen::IncompleteCholesky<double, Eigen::Lower, Eigen::NaturalOrdering<int>>;
using Solver = Eigen::ConjugateGradient<Eigen::SparseMatrix<double>, Eigen::Lower | Eigen::Upper, Preconditioner>;

// Node-centred finite volumes. Each cell adds, to each of its twelve edges,
// the conductance of the quarter of the edge's dual face that lies inside it,
// with the cell's own permittivity. Band interfaces and region faces are grid
// lines, so no cell straddles one.
struct Assembly {
    std::vector<int> owner;     // kFree, kGround or a conductor index, per node
    std::vector<int> unknown;   // row of a free node, -1 otherwise
    std::vector<double> cell_eps;
    std::vector<double> along_x;  // edge from node n to n + 1
    std::vector<double> along_y;  // edge from n to n + columns
    std::vector<double> along_z;  // edge from n to n + columns * rows
    long count = 0;
};

Assembly assemble(const Grid3& grid) {
    size_t columns = grid.x.size();
    size_t rows = grid.y.size();
    size_t layers = grid.z.size();
    size_t nodes = columns * rows * layers;
    size_t slab = columns * rows;
    Assembly assembly;

    // node owners
    assembly.owner.assign(nodes, kFree);
    std::fill(assembly.owner.begin(), assembly.owner.begin() + static_cast<long>(slab), kGround);
    for (const auto& box : grid.conductor_nodes)
        for (size_t k = box.k0; k <= box.k1; ++k)
            for (size_t j = box.j0; j <= box.j1; ++j)
                for (size_t i = box.i0; i <= box.i1; ++i) assembly.owner[k * slab + j * columns + i] = box.conductor;

    assembly.unknown.assign(nodes, -1);
    int count = 0;
    for (size_t node = 0; node < nodes; ++node)
        if (assembly.owner[node] == kFree) assembly.unknown[node] = count++;
    assembly.count = count;

    // cell permittivity, the first region listed winning
    size_t cell_columns = columns - 1;
    size_t cell_rows = rows - 1;
    assembly.cell_eps.resize(cell_columns * cell_rows * (layers - 1));
    for (size_t k = 0; k + 1 < layers; ++k)
        std::fill(assembly.cell_eps.begin() + static_cast<long>(k * cell_columns * cell_rows),
                  assembly.cell_eps.begin() + static_cast<long>((k + 1) * cell_columns * cell_rows),
                  kEpsilon0 * grid.layer_eps_r[k]);
    for (auto region = grid.regions.rbegin(); region != grid.regions.rend(); ++region)
        for (size_t k = region->k0; k < region->k1; ++k)
            for (size_t j = region->j0; j < region->j1; ++j)
                for (size_t i = region->i0; i < region->i1; ++i)
                    assembly.cell_eps[(k * cell_rows + j) * cell_columns + i] = kEpsilon0 * region->eps_r;

    // edge conductances
    assembly.along_x.assign(nodes, 0.0);
    assembly.along_y.assign(nodes, 0.0);
    assembly.along_z.assign(nodes, 0.0);
    for (size_t k = 0; k + 1 < layers; ++k)
        for (size_t j = 0; j + 1 < rows; ++j)
            for (size_t i = 0; i + 1 < columns; ++i) {
                double eps = assembly.cell_eps[(k * cell_rows + j) * cell_columns + i];
                double dx = grid.x[i + 1] - grid.x[i];
                double dy = grid.y[j + 1] - grid.y[j];
                double dz = grid.z[k + 1] - grid.z[k];
                double gx = eps * dy * dz / (4.0 * dx);
                double gy = eps * dx * dz / (4.0 * dy);
                double gz = eps * dx * dy / (4.0 * dz);
                size_t base = k * slab + j * columns + i;
                for (size_t b = 0; b < 2; ++b)
                    for (size_t a = 0; a < 2; ++a) {
                        assembly.along_x[base + a * columns + b * slab] += gx;
                        assembly.along_y[base + a + b * slab] += gy;
                        assembly.along_z[base + a + b * columns] += gz;
                    }
            }
    return assembly;
}

// Neighbours of a node in increasing node order, so their unknown rows come
// out sorted too.
template <typename Visit>
void for_each_neighbour(const Grid3& grid, const Assembly& assembly, size_t node, Visit visit) {
    size_t columns = grid.x.size();
    size_t slab = columns * grid.y.size();
    size_t i = node % columns;
    size_t j = (node / columns) % grid.y.size();
    size_t k = node / slab;
    if (k > 0) visit(node - slab, assembly.along_z[node - slab]);
    if (j > 0) visit(node - columns, assembly.along_y[node - columns]);
    if (i > 0) visit(node - 1, assembly.along_x[node - 1]);
    if (i + 1 < columns) visit(node + 1, assembly.along_x[node]);
    if (j + 1 < grid.y.size()) visit(node + columns, assembly.along_y[node]);
    if (k + 1 < grid.z.size()) visit(node + slab, assembly.along_z[node]);
}

// Full symmetric matrix written straight into compressed columns.
Eigen::SparseMatrix<double> matrix(const Grid3& grid, const Assembly& assembly) {
    size_t nodes = assembly.owner.size();
    long entries = 0;
    for (size_t node = 0; node < nodes; ++node) {
        if (assembly.unknown[node] < 0) continue;
        ++entries;
        for_each_neighbour(grid, assembly, node, [&](size_t other, double) {
            if (assembly.unknown[other] >= 0) ++entries;
        });
    }

    Eigen::SparseMatrix<double> result(assembly.count, assembly.count);
    result.resizeNonZeros(entries);
    int* outer = result.outerIndexPtr();
    int* inner = result.innerIndexPtr();
    double* values = result.valuePtr();
    long position = 0;
    for (size_t node = 0; node < nodes; ++node) {
        int row = assembly.unknown[node];
        if (row < 0) continue;
        outer[row] = static_cast<int>(position);
        double diagonal = 0.0;
        long diagonal_position = -1;
        for_each_neighbour(grid, assembly, node, [&](size_t other, double conductance) {
            diagonal += conductance;
            int column = assembly.unknown[other];
            if (column > row && diagonal_position < 0) diagonal_position = position++;
            if (column >= 0) {
                inner[position] = column;
                values[position++] = -conductance;
            }
        });
        if (diagonal_position < 0) diagonal_position = position++;
        inner[diagonal_position] = row;
        values[diagonal_position] = diagonal;
    }
    outer[assembly.count] = static_cast<int>(position);
    return result;
}

}  // namespace

CheckResult check_driven_charge_energy(const Eigen::MatrixXd& rows, const std::vector<int>& driven,
                                       const Eigen::VectorXd& twice_energy, double limit) {
    require_rows(rows, driven, "charge against energy");
    return to_conductors(check_charge_energy(driven_block(rows, driven), twice_energy, limit), driven);
}

CheckResult check_driven_symmetry(const Eigen::MatrixXd& rows, const std::vector<int>& driven, double limit) {
    require_rows(rows, driven, "symmetry");
    return to_conductors(check_symmetry(driven_block(rows, driven), limit), driven);
}

CheckResult check_driven_dominance(const Eigen::MatrixXd& rows, const std::vector<int>& driven,
                                   const std::vector<bool>& plane) {
    const std::string check = "diagonal dominance";
    require_rows(rows, driven, check);
    if (static_cast<Eigen::Index>(plane.size()) != rows.cols())
        throw std::invalid_argument(check + ": " + std::to_string(plane.size()) + " plane flags for " +
                                    std::to_string(rows.cols()) + " conductors");

    // Without a driven line row the margin stays at its ceiling of 1 and the
    // check passes with row -1.
    CheckResult result;
    result.worst = 1.0;
    for (size_t k = 0; k < driven.size(); ++k) {
        int row = driven[k];
        double diagonal = rows(static_cast<Eigen::Index>(k), row);
        if (!(diagonal > 0.0))
            throw std::invalid_argument(check + ": diagonal of conductor " + std::to_string(row) +
                                        " is not positive (" + std::to_string(diagonal) + ")");
        if (plane[static_cast<size_t>(row)]) continue;
        double others = 0.0;
        for (Eigen::Index j = 0; j < rows.cols(); ++j)
            if (j != row && !plane[static_cast<size_t>(j)]) others += std::abs(rows(static_cast<Eigen::Index>(k), j));
        double margin = (diagonal - others) / diagonal;
        if (result.row < 0 || margin < result.worst) {
            result.worst = margin;
            result.row = row;
            result.column = row;
        }
    }
    result.pass = result.worst > 0.0;
    return result;
}

Solution3 solve3d(const Section3& section, const std::vector<int>& driven, const Limits3& limits) {
    auto start = std::chrono::steady_clock::now();
    auto elapsed = [&] {
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    };
    require_limits(limits);
    Grid3 grid = build_grid3(section, limits);
    require_driven(driven, section.conductors.size(), "3D solve");

    Figures3 figures;
    figures.unknowns = grid.unknowns;
    if (grid.unknowns > limits.max_unknowns || grid.nodes >= INT_MAX) {
        figures.seconds = elapsed();
        std::ostringstream text;
        text << "3D solve: the grid (" << grid.x.size() << " x " << grid.y.size() << " x " << grid.z.size()
             << " lines) needs " << grid.unknowns << " unknowns";
        if (grid.unknowns > limits.max_unknowns)
            text << ", over the limit of " << limits.max_unknowns;
        else
            text << " and " << grid.nodes << " nodes, past 32-bit indices";
        text << "; " << describe(figures);
        throw Solve3Error(text.str(), figures);
    }

    // The solver keeps a reference to system, so both live to the end.
    Assembly assembly = assemble(grid);
    Eigen::SparseMatrix<double> system = matrix(grid, assembly);
    Solver solver;
    solver.setMaxIterations(limits.max_iterations);
    solver.setTolerance(limits.tolerance);
    solver.compute(system);
    figures.megabytes = megabytes(system);
    if (solver.preconditioner().info() == Eigen::Success) {
        const Preconditioner& preconditioner = solver.preconditioner();
        double scaling = static_cast<double>(preconditioner.scalingS().size()) * sizeof(double) +
                         static_cast<double>(preconditioner.permutationP().size()) * sizeof(int);
        figures.megabytes += megabytes(preconditioner.matrixL()) + scaling / (1024.0 * 1024.0);
    }
    if (solver.info() != Eigen::Success || solver.preconditioner().info() != Eigen::Success) {
        figures.seconds = elapsed();
        throw Solve3Error("3D solve: incomplete Cholesky factorisation of " + std::to_string(grid.unknowns) +
                              " unknowns failed; " + describe(figures),
                          figures);
    }

    size_t nodes = assembly.owner.size();
    size_t columns = grid.x.size();
    size_t rows = grid.y.size();
    size_t layers = grid.z.size();
    size_t slab = columns * rows;
    Eigen::Index conductors = static_cast<Eigen::Index>(section.conductors.size());

    Solution3 solution;
    solution.driven = driven;
    solution.rows = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(driven.size()), conductors);
    solution.twice_energy = Eigen::VectorXd::Zero(static_cast<Eigen::Index>(driven.size()));
    std::vector<double> phi(nodes);
    for (size_t k = 0; k < driven.size(); ++k) {
        int source = driven[k];
        Eigen::VectorXd rhs = Eigen::VectorXd::Zero(assembly.count);
        for (size_t node = 0; node < nodes; ++node) {
            int row = assembly.unknown[node];
            if (row < 0) continue;
            for_each_neighbour(grid, assembly, node, [&](size_t other, double conductance) {
                if (assembly.owner[other] == source) rhs(row) += conductance;
            });
        }

        Eigen::VectorXd potential = solver.solve(rhs);
        figures.iterations.push_back(static_cast<int>(solver.iterations()));
        figures.residuals.push_back(solver.error());
        if (solver.info() != Eigen::Success || !potential.allFinite()) {
            figures.seconds = elapsed();
            std::ostringstream text;
            text << "3D solve: conductor " << conductor_name(section, source) << " at 1 V did not converge in "
                 << solver.iterations() << " iterations (limit " << limits.max_iterations << "), relative residual "
                 << solver.error() << " against " << limits.tolerance << ", " << grid.unknowns << " unknowns; "
                 << describe(figures);
            throw Solve3Error(text.str(), figures);
        }

        for (size_t node = 0; node < nodes; ++node) {
            int row = assembly.unknown[node];
            phi[node] = row >= 0 ? potential(row) : (assembly.owner[node] == source ? 1.0 : 0.0);
        }

        // Charge is the residual of the converged potential at the conductor
        // nodes. The energy follows section II.A of "EMC Modelling and
        // Optimization for Reducing Capacitances of Interconnections with
        // Arbitrary Shape in Multilayer VLSI Circuits" (Zhu, Lu and Zhu), with
        // the trilinear field at each cell centre.
        Eigen::Index driven_row = static_cast<Eigen::Index>(k);
        for (size_t node = 0; node < nodes; ++node) {
            int owner = assembly.owner[node];
            for_each_neighbour(grid, assembly, node, [&](size_t other, double conductance) {
                if (other < node) return;
                double flow = conductance * (phi[node] - phi[other]);
                int other_owner = assembly.owner[other];
                if (owner >= 0) solution.rows(driven_row, owner) += flow;
                if (other_owner >= 0) solution.rows(driven_row, other_owner) -= flow;
            });
        }

        double twice_energy = 0.0;
        size_t cell = 0;
        for (size_t kz = 0; kz + 1 < layers; ++kz)
            for (size_t j = 0; j + 1 < rows; ++j)
                for (size_t i = 0; i + 1 < columns; ++i, ++cell) {
                    size_t base = kz * slab + j * columns + i;
                    const double p000 = phi[base], p100 = phi[base + 1];
                    const double p010 = phi[base + columns], p110 = phi[base + columns + 1];
                    const double p001 = phi[base + slab], p101 = phi[base + slab + 1];
                    const double p011 = phi[base + slab + columns], p111 = phi[base + slab + columns + 1];
                    double dx = grid.x[i + 1] - grid.x[i];
                    double dy = grid.y[j + 1] - grid.y[j];
                    double dz = grid.z[kz + 1] - grid.z[kz];
                    double field_x = (p100 - p000 + p110 - p010 + p101 - p001 + p111 - p011) / (4.0 * dx);
                    double field_y = (p010 - p000 + p110 - p100 + p011 - p001 + p111 - p101) / (4.0 * dy);
                    double field_z = (p001 - p000 + p101 - p100 + p011 - p010 + p111 - p110) / (4.0 * dz);
                    twice_energy += assembly.cell_eps[cell] *
                                    (field_x * field_x + field_y * field_y + field_z * field_z) * dx * dy * dz;
                }
        solution.twice_energy(driven_row) = twice_energy;
    }
    figures.seconds = elapsed();

    // checks
    std::vector<bool> plane;
    for (const Conductor3& conductor : section.conductors) plane.push_back(conductor.plane);
    CheckResult charge_energy;
    CheckResult symmetry;
    CheckResult dominance;
    try {
        charge_energy = check_driven_charge_energy(solution.rows, driven, solution.twice_energy, limits.charge_energy);
        symmetry = check_driven_symmetry(solution.rows, driven, limits.symmetry);
        dominance = check_driven_dominance(solution.rows, driven, plane);
    } catch (const std::invalid_argument& error) {
        throw Solve3Error(std::string("3D solve: ") + error.what() + "; " + describe(figures), figures);
    }
    figures.worst_charge_energy = charge_energy.worst;
    figures.worst_symmetry = symmetry.worst;
    figures.worst_dominance_margin = dominance.worst;
    solution.figures = figures;

    std::ostringstream text;
    if (!charge_energy.pass)
        text << "charge against energy off by " << 100.0 * charge_energy.worst << "% on conductor "
             << conductor_name(section, charge_energy.row) << " (limit " << 100.0 * limits.charge_energy << "%)";
    else if (!symmetry.pass)
        text << "symmetry off by " << symmetry.worst << " between conductors " << conductor_name(section, symmetry.row)
             << " and " << conductor_name(section, symmetry.column) << " (limit " << limits.symmetry << ")";
    else if (!dominance.pass)
        text << "line row of conductor " << conductor_name(section, dominance.row)
             << " is not diagonally dominant (margin " << dominance.worst << ")";
    else
        return solution;
    throw Solve3Error("3D solve: " + text.str() + "; " + describe(figures), figures);
}

}  // namespace xtalk::field
