// Routing inside the cell on a track grid: li1 and met1 vertices at every contact column and every
// track, mcon between them, licon to the diffusion nodes; poly contacts on the gate columns of one
// track, joined to the grid by short li1 stubs.
// Each vertex and edge carries a net (one-hot); every rule is a clause between grid neighbours only,
// and connectivity is one path a terminal over the grid, so no term ever pairs two shapes of the cell.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlist.hpp"
#include "placer.hpp"
#include "tech.hpp"

struct Access {
  std::string net;
  int c, t;  // the li1 edge from contact column c to c+1 on track t under the access point
  long x;    // site track x of the access point
  bool stub = false;  // beyond the end columns: a li1 stub from vertex (c,t) to x
};

struct Routing {
  int C = 0, T = 0;                       // contact columns, tracks
  std::vector<long> y;                    // y of each track
  std::vector<std::string> nets;          // index -> name (0 = none)
  std::vector<int> li, m1;                // net per vertex, [c*T + t]
  std::vector<bool> hli, vli, hm1, vm1;   // edge to (c+1,t) / to (c,t+1), [c*T + t]
  std::vector<bool> mcon, licon;          // per vertex (licon: diffusion contacts)
  std::vector<bool> dli, uli, dm1, um1;   // per column: drop to the VGND rail / rise to the VPWR rail
  std::vector<bool> gate_contact;         // per slot: a poly contact on its gate column
  std::vector<bool> double_gate;          // per slot: two poly contacts side by side
  // Gate column vertices, 3 a slot (tracks gate_track-1 .. +1): net, li1 stubs to contact column
  // s / s+1, riser to the next track up.
  std::vector<int> gate_li;
  std::vector<bool> stub_left, stub_right, riser;
  std::vector<Access> pins;
  std::vector<std::pair<std::string, bool>> soft;  // yield rules
  int gate_track = 0;
};

// pin_pad: half width (x) of the met1 pad the cell's met1 keeps m1.2 from at each pin's access point: the
// block router's mcon pad, or (a part of a cell drawn in parts) the wider one of a via1 stack.
Routing route(const Tech& t, const Cell& c, const Placement& p, Budget& b, long pin_pad);
