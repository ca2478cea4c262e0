#pragma once

#include <string>

#include "field/cross_section.h"
#include "quasi3d/blend.h"
#include "quasi3d/filling.h"
#include "quasi3d/section_cache.h"
#include "stack/stack.h"

namespace xtalk::quasi3d {

// Name of the plane conductor that stands for a layer, such as "plane:met3".
std::string plane_name(const std::string& layer);

// Appends a solid plane conductor over the z range of layer (an index into
// Stack::layers). Fails for an unknown index, or when the level already holds
// a line or a plane of the section.
void add_plane(field::CrossSection& section, const stack::Stack& stack, int layer);

// The section with a solid plane conductor added for each of below and
// above that is a layer (kSubstrate and kOpenTop add nothing).
field::CrossSection with_planes(const field::CrossSection& lines, const stack::Stack& stack, int below, int above);

// The objective's blended row of equation 6, per unit length (aF/um), from
// the four intermediate solves that the roles call for; a term of zero
// weight is not solved. Entries are keyed by conductor name, planes as
// plane_name(layer).
struct BlendedRow {
    Row row;
    BlendWeights weights;
    Roles roles;
    int solves = 0;  // intermediate solves that were not cache hits
};

BlendedRow blended_row(const field::CrossSection& lines, const std::string& objective, const stack::Stack& stack,
                       const Roles& roles, SectionCache& cache);

}  // namespace xtalk::quasi3d
