#pragma once
#include <string>

#include "geometry.hpp"

// Writes Magic .mag text (magscale 1 2: one unit = one 0.005 um grid step).
std::string magic_text(const Layout& l);
