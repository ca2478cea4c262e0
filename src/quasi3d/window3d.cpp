#include "quasi3d/window3d.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

namespace xtalk::quasi3d {

namespace {

// the tolerance of the 3D grid, far below the 0.01 um grid of a case
constexpr double kSliver = 1e-6;

std::string text(double value) {
    std::ostringstream stream;
    stream << value;
    return stream.str();
}

struct Plan {
    std::string layer;
    std::string net;
    double x0 = 0.0;
    double x1 = 0.0;
    double y0 = 0.0;
    double y1 = 0.0;
    bool along_x = true;  // as drawn, before any clipping
};

bool same(double a, double b) { return std::abs(a - b) <= kSliver; }

bool overlaps(double low_a, double high_a, double low_b, double high_b) {
    return std::min(high_a, high_b) - std::max(low_a, low_b) > kSliver;
}

bool has_volume(const field::Box3& box) {
    return box.x1 - box.x0 > kSliver && box.y1 - box.y0 > kSliver && box.z1 - box.z0 > kSliver;
}

// clipped to the domain, false when nothing of it is left inside
bool clip(Plan& rect, const field::Domain3& domain) {
    rect.x0 = std::max(rect.x0, domain.x0);
    rect.x1 = std::min(rect.x1, domain.x1);
    rect.y0 = std::max(rect.y0, domain.y0);
    rect.y1 = std::min(rect.y1, domain.y1);
    return rect.x1 - rect.x0 > kSliver && rect.y1 - rect.y0 > kSliver;
}

Plan image_in_y(Plan rect, double centre) {
    double low = 2.0 * centre - rect.y1;
    rect.y1 = 2.0 * centre - rect.y0;
    rect.y0 = low;
    return rect;
}

Plan image_in_x(Plan rect, double middle) {
    double low = 2.0 * middle - rect.x1;
    rect.x1 = 2.0 * middle - rect.x0;
    rect.x0 = low;
    return rect;
}

template <typename Image>
bool symmetric(const std::vector<Plan>& rects, Image image) {
    for (const Plan& rect : rects) {
        Plan mirror = image(rect);
        auto found = std::find_if(rects.begin(), rects.end(), [&](const Plan& other) {
            return other.layer == mirror.layer && other.net == mirror.net && same(other.x0, mirror.x0) &&
                   same(other.x1, mirror.x1) && same(other.y0, mirror.y0) && same(other.y1, mirror.y1);
        });
        if (found == rects.end()) return false;
    }
    return true;
}

// the pieces of box outside cut
std::vector<field::Box3> subtract(const field::Box3& box, const field::Box3& cut) {
    if (!overlaps(box.x0, box.x1, cut.x0, cut.x1) || !overlaps(box.y0, box.y1, cut.y0, cut.y1) ||
        !overlaps(box.z0, box.z1, cut.z0, cut.z1))
        return {box};

    std::vector<field::Box3> pieces;
    field::Box3 rest = box;
    auto split = [&](double field::Box3::*low, double field::Box3::*high) {
        if (cut.*low > rest.*low) {
            field::Box3 piece = rest;
            piece.*high = cut.*low;
            pieces.push_back(piece);
            rest.*low = cut.*low;
        }
        if (cut.*high < rest.*high) {
            field::Box3 piece = rest;
            piece.*low = cut.*high;
            pieces.push_back(piece);
            rest.*high = cut.*high;
        }
    };
    split(&field::Box3::x0, &field::Box3::x1);
    split(&field::Box3::y0, &field::Box3::y1);
    split(&field::Box3::z0, &field::Box3::z1);

    pieces.erase(std::remove_if(pieces.begin(), pieces.end(), [](const field::Box3& piece) { return !has_volume(piece); }),
                 pieces.end());
    return pieces;
}

// Shells run along the longer side of a rect. Stack::shells takes the
// section across the rect, with x across and y up.
std::vector<field::Region3> shells_along(const stack::Stack& stack, const Plan& rect) {
    const stack::Layer& layer = stack.layer(rect.layer);
    bool along_x = rect.along_x;
    field::Box across = along_x ? field::Box{rect.y0, rect.y1, layer.bottom, layer.top()}
                                : field::Box{rect.x0, rect.x1, layer.bottom, layer.top()};
    std::vector<field::Region3> result;
    for (const field::Region& shell : stack.shells(rect.layer, {across})) {
        field::Box3 box = along_x ? field::Box3{rect.x0, rect.x1, shell.box.x0, shell.box.x1, shell.box.y0, shell.box.y1}
                                  : field::Box3{shell.box.x0, shell.box.x1, rect.y0, rect.y1, shell.box.y0, shell.box.y1};
        result.push_back({box, shell.eps_r});
    }
    return result;
}

}  // namespace

field::Section3 window_section(const stack::Stack& stack, const layout::Case& layout_case, const std::string& victim,
                               double far, Mirrors& mirrors, MirrorUse use) {
    std::string where = "window of " + victim + " in case " + layout_case.name;
    if (!std::isfinite(far) || !(far > 0.0))
        throw std::invalid_argument(where + ": reach " + text(far) + " um is not positive");
    if (!layout_case.find_net(victim)) throw std::invalid_argument(where + ": the case has no net " + victim);

    // victim wire
    std::vector<const layout::Rect*> own;
    for (const layout::Rect& rect : layout_case.rects)
        if (rect.net == victim) own.push_back(&rect);
    if (own.empty()) throw std::invalid_argument(where + ": the victim has no rect");
    if (own.size() > 1)
        throw std::invalid_argument(where + ": the victim has " + std::to_string(own.size()) +
                                    " rects, and only a single straight wire is supported");
    const layout::Rect& wire = *own.front();
    bool transposed = wire.y1 - wire.y0 > wire.x1 - wire.x0;

    std::vector<Plan> rects;
    for (const layout::Rect& rect : layout_case.rects) {
        if (stack.index(rect.layer) < 0)
            throw std::invalid_argument(where + ": layer " + rect.layer + " is not in the stack of " + stack.kit);
        if (!layout_case.find_net(rect.net))
            throw std::invalid_argument(where + ": a rect on " + rect.layer + " belongs to undeclared net " + rect.net);
        Plan plan = transposed ? Plan{rect.layer, rect.net, rect.y0, rect.y1, rect.x0, rect.x1}
                               : Plan{rect.layer, rect.net, rect.x0, rect.x1, rect.y0, rect.y1};
        plan.along_x = plan.x1 - plan.x0 >= plan.y1 - plan.y0;
        rects.push_back(plan);
    }
    const Plan victim_rect = rects[static_cast<size_t>(own.front() - layout_case.rects.data())];

    // domain and the rects inside it
    field::Section3 section;
    section.bands = stack.bands();
    field::Domain3& domain = section.domain;
    domain = {victim_rect.x0 - far, victim_rect.x1 + far, victim_rect.y0 - far, victim_rect.y1 + far};
    std::vector<Plan> inside;
    for (Plan rect : rects)
        if (clip(rect, domain)) inside.push_back(rect);

    // mirror walls, each tested on the whole window
    double centre = 0.5 * (victim_rect.y0 + victim_rect.y1);
    double middle = 0.5 * (victim_rect.x0 + victim_rect.x1);
    bool allowed = use == MirrorUse::when_symmetric;
    mirrors.centre_line = allowed && symmetric(inside, [&](const Plan& rect) { return image_in_y(rect, centre); });
    mirrors.middle = allowed && symmetric(inside, [&](const Plan& rect) { return image_in_x(rect, middle); });
    if (mirrors.centre_line) domain.y0 = centre;
    if (mirrors.middle) domain.x0 = middle;
    if (mirrors.centre_line || mirrors.middle) {
        std::vector<Plan> kept;
        for (Plan rect : inside)
            if (clip(rect, domain)) kept.push_back(rect);
        inside = std::move(kept);
    }

    // one conductor per net, the victim first
    std::vector<std::string> order{victim};
    for (const layout::Net& net : layout_case.nets)
        if (net.name != victim) order.push_back(net.name);
    for (const std::string& net : order) {
        field::Conductor3 conductor{net, {}, false};
        for (const Plan& rect : inside) {
            if (rect.net != net) continue;
            const stack::Layer& layer = stack.layer(rect.layer);
            conductor.boxes.push_back({rect.x0, rect.x1, rect.y0, rect.y1, layer.bottom, layer.top()});
        }
        if (!conductor.boxes.empty()) section.conductors.push_back(std::move(conductor));
    }

    // Shells of close lines overlap where Stack::shells would split the gap
    // between them. They share one permittivity per level, so the union is
    // the same, and every piece that reaches into a conductor is cut away.
    for (const Plan& rect : inside)
        for (const field::Region3& shell : shells_along(stack, rect)) {
            field::Box3 box = shell.box;
            box.x0 = std::max(box.x0, domain.x0);
            box.x1 = std::min(box.x1, domain.x1);
            box.y0 = std::max(box.y0, domain.y0);
            box.y1 = std::min(box.y1, domain.y1);
            if (!has_volume(box)) continue;
            std::vector<field::Box3> pieces{box};
            for (const field::Conductor3& conductor : section.conductors)
                for (const field::Box3& cut : conductor.boxes) {
                    std::vector<field::Box3> left;
                    for (const field::Box3& piece : pieces)
                        for (const field::Box3& part : subtract(piece, cut)) left.push_back(part);
                    pieces = std::move(left);
                }
            for (const field::Box3& piece : pieces) section.regions.push_back({piece, shell.eps_r});
        }
    return section;
}

int symmetry_partner(const layout::Case& layout_case, const field::Section3& section) {
    auto conductor = [&](const std::string& name) {
        for (size_t index = 1; index < section.conductors.size(); ++index)
            if (section.conductors[index].name == name) return static_cast<int>(index);
        return -1;
    };
    for (bool supply : {false, true})
        for (const layout::Net& net : layout_case.nets) {
            if (net.supply != supply) continue;
            int index = conductor(net.name);
            if (index > 0) return index;
        }
    return -1;
}

WindowResult solve_window(const stack::Stack& stack, const layout::Case& layout_case, const std::string& victim,
                          const field::Limits3& limits, double far, MirrorUse use) {
    WindowResult result;
    result.victim = victim;
    field::Section3 section = window_section(stack, layout_case, victim, far, result.mirrors, use);
    for (const layout::Rect& rect : layout_case.rects)
        if (rect.net == victim) result.length = std::max(rect.x1 - rect.x0, rect.y1 - rect.y0);

    std::vector<int> driven{0};
    int partner = symmetry_partner(layout_case, section);
    if (partner > 0) {
        driven.push_back(partner);
        result.partner = section.conductors[static_cast<size_t>(partner)].name;
    }
    field::Solution3 solution = field::solve3d(section, driven, limits);
    result.figures = solution.figures;

    // aF in the domain to fF over the window
    double scale = result.mirrors.factor() / 1000.0;
    result.total = scale * solution.rows(0, 0);
    result.ground = result.total;
    for (size_t index = 1; index < section.conductors.size(); ++index) {
        double coupling = -scale * solution.rows(0, static_cast<Eigen::Index>(index));
        result.coupling[section.conductors[index].name] = coupling;
        result.ground -= coupling;
    }
    return result;
}

}  // namespace xtalk::quasi3d
