#pragma once

#include <cstdlib>
#include <stdexcept>

#include "stack/stack.h"

// the sky130A stack read from the kit files once per test binary
inline const xtalk::stack::Stack& kit_stack() {
    static xtalk::stack::Stack stack = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        return xtalk::stack::read_stack(xtalk::stack::kit_paths(root, "sky130A"));
    }();
    return stack;
}
