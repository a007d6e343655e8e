#include "placer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>

#include "model.hpp"

namespace {
long to_units(const Tech& t, double um, const std::string& what) {
  long u = std::lround(um / t.grid_um);
  if (std::fabs(u * t.grid_um - um) > 1e-9) throw NetlistError(what + " is off the grid");
  return u;
}
}  // namespace

long base_gap(const Tech& t, const std::vector<Finger>& f) {
  // li1 pads over neighbouring contact columns (li.5 + li.3), and contact to gate (licon.11a).
  long g = 2 * (t.licon / 2 + t.li_encl1) + t.li_space;
  for (auto& x : f) g = std::max(g, x.l + 2 * (t.licon - t.licon / 2 + t.licon_gate_space));
  return g;
}

long break_gap(const Tech& t) { return 2 * (t.licon - t.licon / 2 + t.licon_diff_encl1) + t.diff_space; }

long edge_margin(const Tech& t) {
  // The end contact column: diffusion (licon.5c) half a spacing from the edge, li1 pad likewise.
  return std::max(t.licon - t.licon / 2 + t.licon_diff_encl1 + t.inset_diff, t.licon - t.licon / 2 + t.li_encl1 + t.inset_li1);
}

long ndiff_bottom(const Tech& t) {
  return std::max(t.inset_poly + t.poly_ext_gate, t.implant_inset_y + t.implant_encl);
}

std::vector<Finger> make_fingers(const Tech& t, const Cell& c) {
  std::vector<Finger> out;
  for (auto& f : c.fets) {
    std::string want = f.is_p() ? "VPB" : "VNB";
    if (f.bulk != want) throw NetlistError(c.name + ": " + f.name + " bulk must be " + want);
    long w = to_units(t, f.w_um, f.name + " w"), l = to_units(t, f.l_um, f.name + " l");
    if (w < t.gate_w_min) throw NetlistError(c.name + ": " + f.name + " w is below gate.w.min (difftap.2)");
    if (l < t.poly_w) throw NetlistError(c.name + ": " + f.name + " l is below poly.width (poly.1a)");
    for (int k = 0; k < f.m; ++k)
      out.push_back({f.m > 1 ? f.name + "." + std::to_string(k) : f.name, f.gate, f.drain, f.source, w, l, f.is_p()});
  }
  return out;
}

namespace {
Placement place_in(const Tech& t, const std::vector<Finger>& F, const std::vector<Placement>& refused, Budget& b,
                   int max_sites, int smax) {
  Model m(t, b.rlimit, b.seed);
  b.allowed += b.rlimit;
  std::map<std::string, int> id;
  auto nid = [&](const std::string& n) {
    auto it = id.find(n);
    if (it == id.end()) it = id.emplace(n, static_cast<int>(id.size()) + 1).first;
    return it->second;
  };
  for (auto& f : F) { nid(f.gate); nid(f.d); nid(f.s); }

  // Each device must fit its row of the template: these facts name the rule that stops it.
  const long y5 = t.polycont_y, half = t.licon - t.licon / 2;
  const long n_bottom = ndiff_bottom(t);
  const long p_top = t.height - n_bottom;
  for (auto& f : F) {
    long top = n_bottom + f.w, bot = p_top - f.w;
    std::string d = f.device + " (w " + std::to_string(t.um(f.w)).substr(0, 5) + " um)";
    if (!f.p) {
      m.fact(m.k(top) <= m.k(t.nwell_bottom - t.nwell_space_ndiff), "difftap.9: ndiff of " + d + " to nwell");
      m.fact(m.k(top) <= m.k(t.implant_split - t.implant_encl), "nsd.5a: ndiff of " + d + " inside nsdm");
      m.fact(m.k(top) <= m.k(y5 - half - t.licon_poly_diff), "licon.14: ndiff of " + d + " to the poly contacts");
      m.fact(m.k(top) <= m.k(y5 - half - t.licon_poly_encl1 - t.poly_space_diff), "poly.4: ndiff of " + d + " to the poly pads");
    } else {
      m.fact(m.k(bot) >= m.k(t.nwell_bottom + t.nwell_encl_pdiff), "difftap.8: pdiff of " + d + " inside nwell");
      m.fact(m.k(bot) >= m.k(t.implant_split + t.implant_encl), "psd.5a: pdiff of " + d + " inside psdm");
      m.fact(m.k(bot) >= m.k(y5 + half + t.licon_poly_diff), "licon.14: pdiff of " + d + " to the poly contacts");
      m.fact(m.k(bot) >= m.k(y5 + half + t.licon_poly_encl1 + t.poly_space_diff), "poly.4: pdiff of " + d + " to the poly pads");
    }
  }

  std::vector<int> rowf[2];
  for (size_t i = 0; i < F.size(); ++i) rowf[F[i].p].push_back(static_cast<int>(i));
  z3::expr nslots = m.var("slots", 1, smax);
  std::vector<z3::expr> pos, flip;
  for (size_t i = 0; i < F.size(); ++i) {
    pos.push_back(m.var("pos_" + F[i].device + (F[i].p ? "p" : "n"), 0, smax - 1));
    flip.push_back(m.flag("flip_" + F[i].device + (F[i].p ? "p" : "n")));
    m.fact(pos.back() < nslots, "slots in use");
  }
  // Fingers of one device are interchangeable: keep them in order, so z3 does not try each permutation.
  for (size_t i = 0; i + 1 < F.size(); ++i) {
    const Finger &f = F[i], &g = F[i + 1];
    if (f.p == g.p && f.gate == g.gate && f.d == g.d && f.s == g.s && f.w == g.w && f.l == g.l)
      m.fact(pos[i] < pos[i + 1], "fingers of one device in order");
  }
  for (auto& r : rowf) {
    if (r.size() < 2) continue;
    z3::expr_vector v(m.ctx());
    for (int i : r) v.push_back(pos[i]);
    m.fact(z3::distinct(v), "one finger a slot");
  }
  // Per row and slot: occupied, left node, right node, gate, width.
  std::vector<std::vector<z3::expr>> occ(2), ln(2), rn(2), gn(2), wd(2);
  for (int r = 0; r < 2; ++r)
    for (int s = 0; s < smax; ++s) {
      std::string k = std::to_string(r) + "_" + std::to_string(s);
      z3::expr_vector here(m.ctx());
      ln[r].push_back(m.var("ln" + k, 0, static_cast<long>(id.size())));
      rn[r].push_back(m.var("rn" + k, 0, static_cast<long>(id.size())));
      gn[r].push_back(m.var("gn" + k, 0, static_cast<long>(id.size())));
      wd[r].push_back(m.var("wd" + k, 0, t.height));
      for (int i : rowf[r]) {
        const Finger& f = F[i];
        z3::expr at = pos[i] == s;
        here.push_back(at);
        m.fact(z3::implies(at, ln[r][s] == z3::ite(flip[i], m.k(nid(f.s)), m.k(nid(f.d))) &&
                                   rn[r][s] == z3::ite(flip[i], m.k(nid(f.d)), m.k(nid(f.s))) &&
                                   gn[r][s] == m.k(nid(f.gate)) && wd[r][s] == m.k(f.w)),
               "finger terminals");
      }
      occ[r].push_back(here.empty() ? m.ctx().bool_val(false) : z3::mk_or(here));
    }
  for (int r = 0; r < 2; ++r)
    for (int s = 0; s + 1 < smax; ++s)
      m.fact(z3::implies(occ[r][s] && occ[r][s + 1], rn[r][s] == ln[r][s + 1] && wd[r][s] == wd[r][s + 1]),
             "diffusion sharing: neighbours in a row share their node and width, or leave a break slot (difftap.3)");
  for (int s = 0; s < smax; ++s)
    m.fact(z3::implies(occ[0][s] && occ[1][s], gn[0][s] == gn[1][s]),
           "one poly contact track (polycont.y): the N and P gates of one slot are one net");

  // Width: a break slot is wider (two end contacts and difftap.3 between them).
  const long base = base_gap(t, F), brk = std::max(base, break_gap(t));
  z3::expr width = m.k(2 * edge_margin(t));
  for (int s = 0; s < smax; ++s) {
    z3::expr broken = m.ctx().bool_val(false);
    if (s > 0 && s + 1 < smax)
      for (int r = 0; r < 2; ++r) broken = broken || (!occ[r][s] && occ[r][s - 1] && occ[r][s + 1]);
    width = width + z3::ite(m.k(s) < nslots, z3::ite(broken, m.k(brk), m.k(base)), m.k(0));
  }
  z3::expr sites = m.var("sites", 1, max_sites);
  m.fact(sites * m.k(t.site) >= width, "cell width within " + std::to_string(max_sites) + " sites");
  m.minimize(sites);
  m.minimize(width);  // the slack left in the last site goes to spacing at rule + grid

  // Wire length: half perimeter, in half columns, of each signal net's terminals.
  z3::expr hpwl = m.k(0);
  for (auto& [net, n] : id) {
    if (net == "VGND" || net == "VPWR") continue;
    z3::expr lo = m.var("lo_" + net, 0, 2 * smax), hi = m.var("hi_" + net, 0, 2 * smax);
    for (int r = 0; r < 2; ++r)
      for (int s = 0; s < smax; ++s) {
        auto span = [&](long x) { return lo <= m.k(x) && hi >= m.k(x); };
        m.fact(z3::implies(occ[r][s] && ln[r][s] == n, span(2 * s)), "wire span");
        m.fact(z3::implies(occ[r][s] && rn[r][s] == n, span(2 * s + 2)), "wire span");
        m.fact(z3::implies(occ[r][s] && gn[r][s] == n, span(2 * s + 1)), "wire span");
      }
    hpwl = hpwl + hi - lo;
  }
  m.minimize_last(hpwl);

  for (auto& p : refused) {
    if (p.slots > smax) continue;
    z3::expr_vector diff(m.ctx());
    for (int r = 0; r < 2; ++r)
      for (int s = 0; s < p.slots; ++s) {
        const Slot& sl = p.row[r][s];
        if (sl.f < 0) continue;
        diff.push_back(pos[sl.f] != s || flip[sl.f] != m.ctx().bool_val(sl.flip));
      }
    m.fact(z3::mk_or(diff), "no route inside the cell for the placements tried");
  }
  try {
    m.solve();
  } catch (...) {
    b.used += m.rlimit_used();
    throw;
  }
  b.used += m.rlimit_used();
  if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "placement rlimit " << m.rlimit_used() << "\n";

  Placement p;
  p.slots = static_cast<int>(m.value(nslots));
  p.sites = static_cast<int>(m.value(sites));
  for (int r = 0; r < 2; ++r) p.row[r].assign(p.slots, Slot{});
  for (size_t i = 0; i < F.size(); ++i)
    p.row[F[i].p][m.value(pos[i])] = Slot{static_cast<int>(i), m.holds(flip[i])};
  return p;
}

}  // namespace

Placement place(const Tech& t, const Cell&, const std::vector<Finger>& F, const std::vector<Placement>& refused,
                Budget& b, int max_sites) {
  // Fewest slots first: a row gets empty slots (breaks) only when it cannot be drawn without them.
  int lo = 1, hi = 1;
  for (int r = 0; r < 2; ++r) {
    int n = static_cast<int>(std::count_if(F.begin(), F.end(), [&](const Finger& f) { return f.p == (r == 1); }));
    lo = std::max(lo, n);
    hi = std::max(hi, 2 * n - 1);
  }
  for (int smax = lo;; ++smax) {
    try {
      return place_in(t, F, refused, b, max_sites, smax);
    } catch (SolveError& e) {
      if (e.gave_up || smax >= hi) throw;
    }
  }
}

void derive(const Tech& t, const Cell& c, const std::vector<Finger>& F, Placement& p) {
  std::map<std::string, int> uses;
  std::set<std::string> gates;
  for (auto& f : F) { uses[f.d]++; uses[f.s]++; gates.insert(f.gate); }
  const int S = p.slots;
  p.gate.assign(S, "");
  for (int r = 0; r < 2; ++r) {
    p.node[r].assign(S + 1, "");
    p.contacted[r].assign(S + 1, false);
    p.width[r].assign(S + 1, 0);
    p.brk[r].assign(S, false);
    auto left = [&](int s) { const Slot& x = p.row[r][s]; return x.flip ? F[x.f].s : F[x.f].d; };
    auto right = [&](int s) { const Slot& x = p.row[r][s]; return x.flip ? F[x.f].d : F[x.f].s; };
    for (int k = 0; k <= S; ++k) {
      bool l = k > 0 && p.row[r][k - 1].f >= 0, rr = k < S && p.row[r][k].f >= 0;
      if (!l && !rr) continue;
      p.node[r][k] = l ? right(k - 1) : left(k);
      long w = 1L << 40;
      if (l) w = std::min(w, F[p.row[r][k - 1].f].w);
      if (rr) w = std::min(w, F[p.row[r][k].f].w);
      p.width[r][k] = w;
      // A series node seen only by its two neighbours carries no contact.
      const std::string& n = p.node[r][k];
      bool series = l && rr && uses[n] == 2 && !gates.count(n) && !c.has_pin(n);
      p.contacted[r][k] = !series;
    }
    for (int s = 0; s < S; ++s) {
      if (p.row[r][s].f >= 0) p.gate[s] = F[p.row[r][s].f].gate;
      p.brk[r][s] = p.row[r][s].f < 0 && s > 0 && s + 1 < S && p.row[r][s - 1].f >= 0 && p.row[r][s + 1].f >= 0;
    }
  }
  const long base = base_gap(t, F), brk = std::max(base, break_gap(t));
  p.gap.assign(S, base);
  long used = 2 * edge_margin(t);
  for (int s = 0; s < S; ++s) {
    if (p.brk[0][s] || p.brk[1][s]) p.gap[s] = brk;
    used += p.gap[s];
  }
  p.width_units = p.sites * t.site;
  long slack = p.width_units - used;
  if (slack < 0) throw std::logic_error("placement wider than its sites");
  // Slack first widens contact-column gaps by one grid step (li.3 + grid), then centres the row.
  for (int s = 0; s < S && slack > 0; ++s, --slack) p.gap[s] += 1;
  p.x0 = edge_margin(t) + slack / 2;
  p.X.assign(2 * S + 1, 0);
  p.X[0] = p.x0;
  for (int s = 0; s < S; ++s) {
    p.X[2 * s + 1] = p.X[2 * s] + p.gap[s] / 2;
    p.X[2 * s + 2] = p.X[2 * s] + p.gap[s];
  }
}
