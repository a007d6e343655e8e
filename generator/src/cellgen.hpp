// The cell generators: a schematic in, a placed and routed Layout plus its yield report out.
#pragma once
#include <string>
#include <vector>

#include "geometry.hpp"
#include "netlist.hpp"
#include "tech.hpp"

struct ContactCount {
  std::string net, where;  // where: "n diffusion", "p diffusion", "gate", "tap"
  int count;
};

struct Result {
  Layout layout;
  std::vector<ContactCount> contacts;
  std::vector<std::pair<std::string, bool>> soft;  // yield rule, achieved
  unsigned long rlimit_used = 0;
  unsigned long rlimit = 0;  // the rlimit of each solve begun, summed
  int attempts = 1;  // placements tried until one routed
};

struct GenOptions {
  unsigned rlimit = 80000000;  // per solve (placement, or routing of one placement)
  unsigned seed = 0;
  int max_sites = 16;
  long pin_pad = 0;  // see route(): 0 keeps the block router's mcon pad clear; parts set their via1 pad
};

Result make_logic_cell(const Tech& t, const Cell& c, const GenOptions& o);
Result make_tap_cell(const Tech& t, const Cell& c, const GenOptions& o);
// Cells of many signal nets are drawn in parts joined on met2 (parts.cpp).
bool drawn_in_parts(const Cell& c);
Result make_parted_cell(const Tech& t, const Cell& c, const GenOptions& o);
// Rails, wells, implants, area id and the power labels common to every cell of width w.
void add_template(const Tech& t, Layout& l, bool logic);
