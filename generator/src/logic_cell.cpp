// Logic cells: place (placer.cpp), route (router.cpp), then draw what the two solvers chose. A
// placement the router cannot finish is refused and the placer asked again, so the cell is the
// narrowest one that routes.
#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <map>

#include "cellgen.hpp"
#include "model.hpp"
#include "router.hpp"

namespace {
const int kAttempts = 8;

struct Drawer {
  const Placement& p;
  const Routing& R;
  Layout& l;
  long x(int c) const { return p.X[c]; }
  long y(int tt) const { return R.y[tt]; }
  void box(const std::string& layer, long xc, long yc, long hx, long hy) {
    l.add(layer, {xc - hx, yc - hy, xc + hx, yc + hy});
  }
};
}  // namespace

Result make_logic_cell(const Tech& t, const Cell& c, const GenOptions& o) {
  std::vector<Finger> F = make_fingers(t, c);
  Budget b{o.rlimit, o.seed, 0};
  std::vector<Placement> refused;
  Placement p;
  Routing R;
  std::string why;
  bool routed = false;
  for (int attempt = 0; attempt < kAttempts && !routed; ++attempt) {
    p = place(t, c, F, refused, b, o.max_sites);
    derive(t, c, F, p);
    if (std::getenv("SWALTGEN_DEBUG"))
      for (int r = 0; r < 2; ++r) {
        std::cerr << (r ? "P:" : "N:");
        for (int k = 0; k <= p.slots; ++k)
          std::cerr << " " << (p.node[r][k].empty() ? "." : p.node[r][k]) << (p.contacted[r][k] ? "*" : "")
                    << (k < p.slots ? " |" + (p.row[r][k].f < 0 ? std::string("-") : F[p.row[r][k].f].gate) + "|" : "");
        std::cerr << "\n";
      }
    try {
      R = route(t, c, p, b, o.pin_pad);
      routed = true;
    } catch (SolveError& e) {
      why = e.what();
      if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "attempt " << attempt << ": " << why << "\n";
      refused.push_back(p);
    }
  }
  if (!routed)
    throw SolveError("none of the " + std::to_string(kAttempts) + " best placements routes; the last: " + why);

  Result res;
  Layout& l = res.layout;
  l.name = c.name;
  l.height = t.height;
  l.width = p.width_units;
  Drawer d{p, R, l};
  const int S = p.slots, C = R.C, T = R.T, tg = R.gate_track;
  const long half = t.licon - t.licon / 2, li = t.li_w / 2, m1 = t.m1_w / 2;
  const long n_bottom = ndiff_bottom(t);
  const long p_top = t.height - n_bottom;
  const long yg = R.y[tg];
  auto V = [&](int cc, int tt) { return cc * T + tt; };

  // ---- diffusion runs, gates, poly
  for (int r = 0; r < 2; ++r)
    for (int s = 0; s < S;) {
      if (p.row[r][s].f < 0) { ++s; continue; }
      int e = s;
      while (e + 1 < S && p.row[r][e + 1].f >= 0) ++e;
      long w = F[p.row[r][s].f].w;
      long y0 = r ? p_top - w : n_bottom, y1 = r ? p_top : n_bottom + w;
      l.add(r ? "pdiff" : "ndiff", {d.x(2 * s) - half - t.licon_diff_encl1, y0, d.x(2 * e + 2) + half + t.licon_diff_encl1, y1});
      for (int g = s; g <= e; ++g) {
        long L = F[p.row[r][g].f].l, gx = d.x(2 * g + 1) - L / 2;
        l.add(r ? "scpmos" : "scnmos", {gx, y0, gx + L, y1});
        // The strip runs from its endcap (poly.8) to the poly contact track.
        if (r == 0) l.add("poly", {gx, y0 - t.poly_ext_gate, gx + L, yg});
        else l.add("poly", {gx, yg, gx + L, y1 + t.poly_ext_gate});
      }
      s = e + 1;
    }
  const long pc_x = half + t.licon_poly_encl, pc_y = half + t.licon_poly_encl1;  // licon.8 / licon.8a
  for (int s = 0; s < S; ++s) {
    if (p.gate[s].empty()) continue;
    long gx = d.x(2 * s + 1);
    // Gates of one net side by side are joined by poly along the contact track.
    if (s + 1 < S && p.gate[s + 1] == p.gate[s]) l.add("poly", {gx - pc_x, yg - pc_y, d.x(2 * s + 3) + pc_x, yg + pc_y});
    if (!R.gate_contact[s]) {
      d.box("poly", gx, yg, pc_x, pc_y);
    } else if (R.double_gate[s]) {
      long dx = (t.licon + t.licon_space) / 2;
      d.box("polycont", gx - dx, yg, half, half);
      d.box("polycont", gx + dx, yg, half, half);
      d.box("poly", gx, yg, dx + pc_x, pc_y);
    } else {
      d.box("polycont", gx, yg, half, half);
      d.box("poly", gx, yg, pc_x, pc_y);
    }
  }

  // ---- li1, met1, cuts on the contact columns; li1 stubs and pads at the poly contacts
  auto XK = [&](int k) { return d.x(2 * k); };  // contact column k
  for (int k = 0; k < C; ++k)
    for (int tt = 0; tt < T; ++tt) {
      int v = V(k, tt);
      long x = XK(k), y = d.y(tt);
      if (R.li[v]) d.box("locali", x, y, li, li);
      if (R.m1[v]) d.box("metal1", x, y, m1, m1);
      if (R.hli[v]) l.add("locali", {x - li, y - li, XK(k + 1) + li, y + li});
      if (R.vli[v]) l.add("locali", {x - li, y - li, x + li, d.y(tt + 1) + li});
      if (R.hm1[v]) l.add("metal1", {x - m1, y - m1, XK(k + 1) + m1, y + m1});
      if (R.vm1[v]) l.add("metal1", {x - m1, y - m1, x + m1, d.y(tt + 1) + m1});
      if (R.mcon[v]) {
        d.box("viali", x, y, half, half);
        d.box("metal1", x, y, half + t.m1_encl1, half + t.m1_encl);  // m1.4 / m1.5
      }
      if (R.licon[v]) {
        d.box("locali", x, y, half + t.li_encl1, li);  // li.5
        d.box(y < yg ? "ndiffc" : "pdiffc", x, y, half, half);
      }
    }
  for (int s = 0; s < S; ++s) {
    long gx = d.x(2 * s + 1);
    if (R.gate_contact[s] && !R.double_gate[s]) d.box("locali", gx, yg, half + t.li_encl1, li);  // li.5
    for (int j = 0; j < 3; ++j) {
      int i = s * 3 + j;
      long y = d.y(tg - 1 + j);
      if (R.gate_li[i]) d.box("locali", gx, y, li, li);
      if (R.stub_left[i]) l.add("locali", {XK(s) - li, y - li, gx + li, y + li});
      if (R.stub_right[i]) l.add("locali", {gx - li, y - li, XK(s + 1) + li, y + li});
      if (R.riser[i]) l.add("locali", {gx - li, y - li, gx + li, d.y(tg + j) + li});
    }
  }
  for (int k = 0; k < C; ++k) {
    long x = XK(k);
    if (R.dli[k]) l.add("locali", {x - li, 0, x + li, d.y(0) + li});
    if (R.uli[k]) l.add("locali", {x - li, d.y(T - 1) - li, x + li, t.height});
    if (R.dm1[k]) l.add("metal1", {x - m1, 0, x + m1, d.y(0) + m1});
    if (R.um1[k]) l.add("metal1", {x - m1, d.y(T - 1) - m1, x + m1, t.height});
  }
  add_template(t, l, true);

  // ---- labels: pins at their access points, inner nodes on a li1 vertex of theirs
  for (auto& a : R.pins) {
    if (a.stub) l.add("locali", {std::min(a.x, XK(a.c)) - li, d.y(a.t) - li, std::max(a.x, XK(a.c)) + li, d.y(a.t) + li});
    Label lb{a.net, "locali", {a.x - half, d.y(a.t) - half, a.x + half, d.y(a.t) + half}, "", "signal", 0};
    bool drives = std::any_of(c.fets.begin(), c.fets.end(), [&](const Fet& f) { return f.drain == a.net || f.source == a.net; });
    lb.klass = drives ? "output" : "input";
    l.labels.push_back(lb);
  }
  for (size_t n = 1; n < R.nets.size(); ++n) {
    const std::string& net = R.nets[n];
    if (c.has_pin(net)) continue;
    for (int v = 0; v < C * T; ++v)
      if (R.li[v] == static_cast<int>(n)) {
        Label lb{net, "locali", {XK(v / T) - li, d.y(v % T) - li, XK(v / T) + li, d.y(v % T) + li}, "", "signal", 0};
        lb.internal = true;
        l.labels.push_back(lb);
        break;
      }
  }

  // ---- report: contacts per node, yield rules
  std::vector<ContactCount> cc_list;
  auto count = [&](const std::string& net, const std::string& where, int k) {
    for (auto& x : cc_list)
      if (x.net == net && x.where == where) { x.count += k; return; }
    cc_list.push_back({net, where, k});
  };
  for (int r = 0; r < 2; ++r)
    for (int k = 0; k <= S; ++k) {
      if (!p.contacted[r][k]) continue;
      int n = 0;
      for (int tt = 0; tt < T; ++tt) n += R.licon[V(k, tt)] && (d.y(tt) < yg) == (r == 0);
      count(p.node[r][k], r ? "p diffusion" : "n diffusion", n);
    }
  for (int s = 0; s < S; ++s)
    if (R.gate_contact[s]) count(p.gate[s], "gate", R.double_gate[s] ? 2 : 1);
  res.contacts = cc_list;
  const long base = base_gap(t, F);
  for (int k = 0; k < S; ++k) {
    bool pads = false;
    for (int r = 0; r < 2; ++r) pads |= p.contacted[r][k] && p.contacted[r][k + 1];
    if (pads) res.soft.push_back({"li.3 + grid: contact columns " + std::to_string(k) + " and " + std::to_string(k + 1), p.gap[k] > base});
  }
  for (auto& s : R.soft) res.soft.push_back(s);
  res.rlimit_used = b.used;
  res.rlimit = b.allowed;
  res.attempts = static_cast<int>(refused.size()) + 1;
  return res;
}
