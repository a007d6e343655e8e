#pragma once
#include <string>

#include "cellgen.hpp"

// The per-cell yield report: contacts per node, single-contact nodes, spacings at rule + grid,
// width in sites and the z3 rlimit used.
std::string report_text(const Tech& t, const Result& r);
