// Placement: each row (NMOS, PMOS) is a sequence of gate slots. z3 chooses, per row, which finger
// sits in which slot and which way round, so that neighbours share their diffusion node or leave an
// empty slot (a diffusion break) between them. Slots are shared by the two rows only in x.
#pragma once
#include <string>
#include <vector>

#include "netlist.hpp"
#include "tech.hpp"

// One finger of a device (a device with m=k becomes k fingers).
struct Finger {
  std::string device, gate, d, s;  // d/s: the two diffusion nodes (drain, source)
  long w, l;                       // grid units
  bool p;
};

struct Slot {
  int f = -1;         // finger index, -1 = empty
  bool flip = false;  // source on the left
};

struct Placement {
  int slots = 0;
  std::vector<Slot> row[2];  // [0] NMOS, [1] PMOS; row[r].size() == slots
  // Derived (fill_columns): per row the node net at each contact column (slots + 1 of them, "" where
  // no diffusion), whether it needs contacts, the diffusion width there, and per slot the gate net.
  std::vector<std::string> node[2];
  std::vector<bool> contacted[2];
  std::vector<long> width[2];
  std::vector<std::string> gate;   // per slot, "" if neither row has a gate there
  std::vector<bool> brk[2];        // per slot: the row's diffusion breaks here
  std::vector<long> gap;           // per slot: contact column k to k+1, grid units
  long x0 = 0;                     // contact column 0
  long width_units = 0;
  int sites = 0;
  std::vector<long> X;             // x of the 2*slots+1 half columns (even: contacts, odd: gates)
};

struct Budget {
  unsigned rlimit;
  unsigned seed;
  unsigned long used = 0;
  unsigned long allowed = 0;  // rlimit times the solves begun
};

std::vector<Finger> make_fingers(const Tech& t, const Cell& c);
// The best placement not in `refused`; throws SolveError (naming the clashing rules) if none.
Placement place(const Tech& t, const Cell& c, const std::vector<Finger>& f, const std::vector<Placement>& refused,
                Budget& b, int max_sites);
// Gate pitch of the cell and the margin from the cell edge to the first and last contact column.
long base_gap(const Tech& t, const std::vector<Finger>& f);
long break_gap(const Tech& t);
long edge_margin(const Tech& t);
// The NMOS diffusion's bottom edge (poly.8 endcap and nsd.5a inside the cell); the PMOS top mirrors it.
long ndiff_bottom(const Tech& t);
// Fill the derived fields of a solved placement: nodes, contacts needed, gaps and x positions.
void derive(const Tech& t, const Cell& c, const std::vector<Finger>& f, Placement& p);
