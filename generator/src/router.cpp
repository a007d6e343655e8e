#include "router.hpp"

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <set>

#include "model.hpp"

namespace {
// Cardinality as plain clauses: the sets are small (a vertex's edges), and clauses propagate in the
// SAT core where pseudo-Boolean terms would go to arithmetic.
z3::expr at_least_1(const z3::expr_vector& v) { return v.empty() ? v.ctx().bool_val(false) : z3::mk_or(v); }
z3::expr at_most_1(const z3::expr_vector& v) {
  z3::expr_vector c(v.ctx());
  for (unsigned i = 0; i < v.size(); ++i)
    for (unsigned j = i + 1; j < v.size(); ++j) c.push_back(!(v[i] && v[j]));
  return c.empty() ? v.ctx().bool_val(true) : z3::mk_and(c);
}
z3::expr at_least_2(const z3::expr_vector& v) {
  if (v.size() < 2) return v.ctx().bool_val(false);
  z3::expr_vector c(v.ctx());
  for (unsigned i = 0; i < v.size(); ++i) {
    z3::expr_vector rest(v.ctx());
    for (unsigned j = 0; j < v.size(); ++j)
      if (j != i) rest.push_back(v[j]);
    c.push_back(z3::mk_or(rest));
  }
  return z3::mk_and(c);
}
struct OneHot {
  std::vector<z3::expr> b;  // b[n-1]: the vertex belongs to net n
  z3::expr is(int n) const { return b.at(n - 1); }
  z3::expr used() const { return z3::mk_or(vec()); }
  z3::expr_vector vec() const {
    z3::expr_vector v(b.front().ctx());
    for (auto& x : b) v.push_back(x);
    return v;
  }
  int value(Model& m) const {
    for (size_t i = 0; i < b.size(); ++i)
      if (m.holds(b[i])) return static_cast<int>(i) + 1;
    return 0;
  }
};
z3::expr same(const OneHot& a, const OneHot& c) {
  z3::expr_vector v(a.b.front().ctx());
  for (size_t i = 0; i < a.b.size(); ++i) v.push_back(a.b[i] == c.b[i]);
  return z3::mk_and(v);
}
const char* kConn = "connectivity: every wire reaches its net's root through its own net";
}

Routing route(const Tech& t, const Cell& c, const Placement& p, Budget& b, long pin_pad) {
  Model m(t, b.rlimit, b.seed);
  b.allowed += b.rlimit;
  z3::context& ctx = m.ctx();
  Routing R;
  const int S = p.slots, K = S + 1;  // K contact columns; gate columns lie between them
  const long half = t.licon - t.licon / 2, liw = t.li_w / 2, m1w = t.m1_w / 2;
  // Tracks clear of the li1 rails by li.3.
  for (long y = t.track_offset_y; y < t.height; y += t.track_pitch_y)
    if (y - liw - t.rail_li1_w / 2 >= t.li_space && t.height - t.rail_li1_w / 2 - (y + t.li_w - liw) >= t.li_space)
      R.y.push_back(y);
  const int T = static_cast<int>(R.y.size());
  R.C = K;
  R.T = T;
  R.gate_track = static_cast<int>(std::find(R.y.begin(), R.y.end(), t.polycont_y) - R.y.begin());
  if (R.gate_track >= T) throw TechError("polycont.y is not a routing track");
  const int tg = R.gate_track;
  auto X = [&](int k) { return p.X[2 * k]; };
  for (int k = 0; k + 1 < K; ++k)
    if (X(k + 1) - X(k) - 2 * (half + t.li_encl1) < t.li_space || X(k + 1) - X(k) - t.m1_w - 2 * half < t.m1_space)
      throw std::logic_error("contact columns closer than the router's spacing model assumes");

  // Nets: rails first, then pins, then the rest in placement order.
  std::map<std::string, int> id;
  R.nets = {""};
  auto nid = [&](const std::string& n) {
    auto it = id.find(n);
    if (it == id.end()) {
      it = id.emplace(n, static_cast<int>(R.nets.size())).first;
      R.nets.push_back(n);
    }
    return it->second;
  };
  nid("VGND");
  nid("VPWR");
  for (auto& pin : c.pins)
    if (pin != "VPB" && pin != "VNB") nid(pin);
  for (int r = 0; r < 2; ++r)
    for (int k = 0; k <= S; ++k)
      if (!p.node[r][k].empty()) nid(p.node[r][k]);
  for (auto& g : p.gate)
    if (!g.empty()) nid(g);
  const long N = static_cast<long>(R.nets.size()) - 1;
  const int GND = id["VGND"], PWR = id["VPWR"];

  // Nets one-hot: the model is pure propositional logic, which the SAT core propagates best.
  auto netv = [&](const std::string& name) {
    OneHot h;
    z3::expr_vector bv(ctx);
    for (long n = 1; n <= N; ++n) {
      h.b.push_back(ctx.bool_const((name + "_" + std::to_string(n)).c_str()));
      bv.push_back(h.b.back());
    }
    m.fact(at_most_1(bv), "one net a vertex");
    return h;
  };
  auto V = [&](int k, int tt) { return k * T + tt; };
  z3::expr F = ctx.bool_val(false);
  std::vector<OneHot> li, m1;
  std::vector<z3::expr> hli, vli, hm1, vm1, mc, dli, uli, dm1, um1;
  for (int k = 0; k < K; ++k)
    for (int tt = 0; tt < T; ++tt) {
      std::string s = std::to_string(k) + "_" + std::to_string(tt);
      li.push_back(netv("li" + s));
      m1.push_back(netv("m1" + s));
      // Near the poly contact track, li1 crosses a gate column through its vertex there (below).
      hli.push_back(k + 1 < K && std::abs(tt - R.gate_track) > 1 ? m.flag("hli" + s) : F);
      vli.push_back(tt + 1 < T ? m.flag("vli" + s) : F);
      hm1.push_back(k + 1 < K ? m.flag("hm1" + s) : F);
      vm1.push_back(tt + 1 < T ? m.flag("vm1" + s) : F);
      mc.push_back(m.flag("mc" + s));
    }
  for (int k = 0; k < K; ++k) {
    std::string s = std::to_string(k);
    dli.push_back(m.flag("dli" + s));
    uli.push_back(m.flag("uli" + s));
    dm1.push_back(m.flag("dm1" + s));
    um1.push_back(m.flag("um1" + s));
  }
  // Gate columns have li1 vertices on the poly contact track and the tracks either side: a poly
  // contact's li1 leaves by a stub to a contact column or a riser along its gate column.
  // G(s,j): slot s, track tg-1+j. Stubs join G(s,j) to the contact columns s and s+1.
  const int GJ = 3;
  auto G = [&](int s, int j) { return s * GJ + j; };
  auto gt = [&](int j) { return tg - 1 + j; };
  if (tg < 1 || tg + 1 >= T) throw TechError("polycont.y needs a routing track above and below");
  std::vector<OneHot> gl;
  std::vector<z3::expr> gsl, gsr, gv, pc, dbl;
  for (int s = 0; s < S; ++s) {
    std::string n = std::to_string(s);
    pc.push_back(p.gate[s].empty() ? F : m.flag("pc" + n));
    dbl.push_back(F);
    for (int j = 0; j < GJ; ++j) {
      std::string nj = n + "_" + std::to_string(j);
      gl.push_back(netv("gl" + nj));
      gsl.push_back(m.flag("gsl" + nj));
      gsr.push_back(m.flag("gsr" + nj));
      gv.push_back(j + 1 < GJ ? m.flag("gv" + nj) : F);
    }
  }

  // ---- one net a wire
  const char* kEdge = "one net a wire: an edge joins two vertices of its net";
  for (int k = 0; k < K; ++k)
    for (int tt = 0; tt < T; ++tt) {
      int v = V(k, tt);
      if (k + 1 < K) {
        m.fact(z3::implies(hli[v], same(li[v], li[V(k + 1, tt)]) && li[v].used()), kEdge);
        m.fact(z3::implies(hm1[v], same(m1[v], m1[V(k + 1, tt)]) && m1[v].used()), kEdge);
      }
      if (tt + 1 < T) {
        m.fact(z3::implies(vli[v], same(li[v], li[V(k, tt + 1)]) && li[v].used()), kEdge);
        m.fact(z3::implies(vm1[v], same(m1[v], m1[V(k, tt + 1)]) && m1[v].used()), kEdge);
      }
      m.fact(z3::implies(mc[v], same(li[v], m1[v]) && li[v].used()), "ct.1: an mcon joins li1 and met1 of one net");
      if (tt + 1 < T) m.fact(!(mc[v] && mc[V(k, tt + 1)]), "ct.2: mcon spacing");
    }
  for (int k = 0; k < K; ++k) {
    m.fact(z3::implies(dli[k], li[V(k, 0)].is(GND)), "li1 drop to the VGND rail");
    m.fact(z3::implies(dm1[k], m1[V(k, 0)].is(GND)), "met1 drop to the VGND rail");
    m.fact(z3::implies(uli[k], li[V(k, T - 1)].is(PWR)), "li1 rise to the VPWR rail");
    m.fact(z3::implies(um1[k], m1[V(k, T - 1)].is(PWR)), "met1 rise to the VPWR rail");
  }
  for (int s = 0; s < S; ++s) {
    if (!p.gate[s].empty()) m.fact(z3::implies(pc[s], gl[G(s, 1)].is(id[p.gate[s]])), "licon: a poly contact under li1 of its net");
    for (int j = 0; j < GJ; ++j) {
      const OneHot& g = gl[G(s, j)];
      int l = V(s, gt(j)), r = V(s + 1, gt(j));
      m.fact(z3::implies(gsl[G(s, j)], same(g, li[l]) && g.used()) && z3::implies(gsr[G(s, j)], same(g, li[r]) && g.used()), kEdge);
      if (j + 1 < GJ) m.fact(z3::implies(gv[G(s, j)], same(g, gl[G(s, j + 1)]) && g.used()), kEdge);
      // A gate column vertex (or pad) is closer to the contact columns than li.3: they merge.
      m.fact(z3::implies(g.used() && li[l].used(), gsl[G(s, j)]) && z3::implies(g.used() && li[r].used(), gsr[G(s, j)]),
             "li.3: li1 on a gate column merges with its neighbours");
      if (j + 1 < GJ)
        m.fact(!(gv[G(s, j)] && (vli[l] || vli[r])), "li.3: no vertical li1 beside a riser");
    }
  }

  // ---- m1.7: no small met1 ring (between two vertical wires, or a wire and a rail)
  const double hole_min = t.m1_hole_area_um2 / (t.grid_um * t.grid_um);
  for (int k0 = 0; k0 < K; ++k0)
    for (int k1 = k0 + 1; k1 < K; ++k1) {
      double w = static_cast<double>(X(k1) - X(k0) - t.m1_w);
      if (w * (t.track_pitch_y - t.m1_w) >= hole_min && w * (R.y[0] - m1w - t.rail_met1_w / 2) >= hole_min) break;
      auto along = [&](int tt) {
        z3::expr e = ctx.bool_val(true);
        for (int x = k0; x < k1; ++x) e = e && hm1[V(x, tt)];
        return e;
      };
      if (w * (R.y[0] - m1w - t.rail_met1_w / 2) < hole_min) m.fact(!(dm1[k0] && dm1[k1] && along(0)), "m1.7: met1 hole area");
      if (w * (t.height - t.rail_met1_w / 2 - R.y[T - 1] - m1w) < hole_min)
        m.fact(!(um1[k0] && um1[k1] && along(T - 1)), "m1.7: met1 hole area");
      for (int t0 = 0; t0 < T; ++t0)
        for (int t1 = t0 + 1; t1 < T && w * (R.y[t1] - R.y[t0] - t.m1_w) < hole_min; ++t1) {
          z3::expr sides = ctx.bool_val(true);
          for (int x = t0; x < t1; ++x) sides = sides && vm1[V(k0, x)] && vm1[V(k1, x)];
          m.fact(!(sides && along(t0) && along(t1)), "m1.7: met1 hole area");
        }
    }

  // ---- diffusion contacts: a stack on the tracks inside the node's diffusion; gate runs: gates of
  // one net side by side joined by poly on the contact track. Each is a group entered by its cuts.
  // k: the cuts; at: the grid vertex of each cut, or -1-i for gate column vertex i; r: the row, -1 for a gate run.
  struct Group { int net, r; std::vector<z3::expr> k; std::vector<int> at; };
  std::vector<std::string> no_room;  // yield rules this placement leaves no room for: reported missed
  std::vector<Group> groups;
  const long n_bottom = ndiff_bottom(t);
  const long p_top = t.height - n_bottom;
  std::vector<z3::expr_vector> lic_at;  // diffusion cuts per vertex
  for (int v = 0; v < K * T; ++v) lic_at.emplace_back(ctx);
  for (int r = 0; r < 2; ++r)
    for (int k = 0; k <= S; ++k) {
      if (!p.contacted[r][k]) continue;
      long lo = r ? p_top - p.width[r][k] : n_bottom, hi = r ? p_top : n_bottom + p.width[r][k];
      Group g{id[p.node[r][k]], r, {}, {}};
      std::vector<int> tracks;
      for (int tt = 0; tt < T; ++tt)
        if (R.y[tt] - half >= lo + t.licon_diff_encl && R.y[tt] + half <= hi - t.licon_diff_encl) {
          tracks.push_back(tt);
          g.k.push_back(m.flag("k" + std::to_string(r) + "_" + std::to_string(k) + "_" + std::to_string(tt)));
          g.at.push_back(V(k, tt));
          m.fact(z3::implies(g.k.back(), li[V(k, tt)].is(g.net)), "licon: a diffusion contact under li1 of its node");
          lic_at[V(k, tt)].push_back(g.k.back());
        }
      if (g.k.empty()) throw NetlistError(c.name + ": no licon fits the diffusion of node " + p.node[r][k] + " (licon.5a)");
      z3::expr_vector kv(ctx);
      for (auto& x : g.k) kv.push_back(x);
      m.fact(at_least_1(kv), "a contact on every diffusion node that needs one");
      std::string what = "two contacts on " + p.node[r][k] + " (" + (r ? "p" : "n") + " diffusion, column " + std::to_string(k) + ")";
      if (g.k.size() >= 2) m.soft(at_least_2(kv), what, 1);
      else no_room.push_back(what + ": one track fits");
      // A stack is one li1 piece: contacts on adjacent tracks, li1 between them.
      for (size_t i = 0; i + 1 < g.k.size(); ++i) {
        if (tracks[i + 1] != tracks[i] + 1) throw std::logic_error("contact tracks not contiguous");
        m.fact(z3::implies(g.k[i] && g.k[i + 1], vli[V(k, tracks[i])]), "li.5: one li1 piece over a contact stack");
        if (i + 2 < g.k.size()) m.fact(z3::implies(g.k[i] && g.k[i + 2], g.k[i + 1]), "li.5: one li1 piece over a contact stack");
      }
      groups.push_back(std::move(g));
    }
  for (int s0 = 0; s0 < S;) {
    if (p.gate[s0].empty()) { ++s0; continue; }
    int s1 = s0;
    while (s1 + 1 < S && p.gate[s1 + 1] == p.gate[s0]) ++s1;
    const std::string& net = p.gate[s0];
    Group g{id[net], -1, {}, {}};
    for (int s = s0; s <= s1; ++s) { g.k.push_back(pc[s]); g.at.push_back(-1 - G(s, 1)); }
    // The contacts of a run share one li1 bar along the contact track, as a stack shares one li1
    // piece: a second contact is then a second way in, not a pad joined only through the poly.
    for (int s = s0; s <= s1; ++s)
      for (int u = s + 1; u <= s1; ++u) {
        z3::expr bar = ctx.bool_val(true);
        for (int x = s; x < u; ++x) bar = bar && gsr[G(x, 1)] && gsl[G(x + 1, 1)];
        m.fact(z3::implies(pc[s] && pc[u], bar), "li.5: one li1 bar over the poly contacts of a gate run");
      }
    z3::expr_vector kv(ctx);
    for (auto& x : g.k) kv.push_back(x);
    m.fact(at_least_1(kv), "a poly contact on every gate");
    std::string what = "two contacts on gate " + net + " (slots " + std::to_string(s0) + "-" + std::to_string(s1) + ")";
    bool alone = s0 == s1 && (s0 == 0 || p.gate[s0 - 1].empty()) && (s0 + 1 == S || p.gate[s0 + 1].empty());
    if (alone) {
      // Two cuts side by side: their li1 spans both contact columns (li.5), their poly clears no neighbour.
      dbl[s0] = m.flag("dbl" + std::to_string(s0));
      m.fact(z3::implies(dbl[s0], pc[s0] && gsl[G(s0, 1)] && gsr[G(s0, 1)]), "li.5: li1 over two poly contacts");
      m.soft(dbl[s0], what, 1);
    } else if (s1 > s0) {
      m.soft(at_least_2(kv), what, 1);
    } else {
      no_room.push_back(what + ": gates of other nets beside it");
    }
    groups.push_back(std::move(g));
    s0 = s1 + 1;
  }

  // ---- no dangling wire (li.6, m1.6): a vertex without a cut has two wires, one with an mcon one
  for (int k = 0; k < K; ++k)
    for (int tt = 0; tt < T; ++tt) {
      int v = V(k, tt);
      z3::expr_vector el(ctx), em(ctx);
      if (k > 0) { el.push_back(hli[V(k - 1, tt)]); em.push_back(hm1[V(k - 1, tt)]); }
      if (k + 1 < K) { el.push_back(hli[v]); em.push_back(hm1[v]); }
      if (tt > 0) { el.push_back(vli[V(k, tt - 1)]); em.push_back(vm1[V(k, tt - 1)]); }
      if (tt + 1 < T) { el.push_back(vli[v]); em.push_back(vm1[v]); }
      if (tt == 0) { el.push_back(dli[k]); em.push_back(dm1[k]); }
      if (tt == T - 1) { el.push_back(uli[k]); em.push_back(um1[k]); }
      if (std::abs(tt - tg) <= 1) {
        if (k > 0) el.push_back(gsr[G(k - 1, tt - tg + 1)]);
        if (k < S) el.push_back(gsl[G(k, tt - tg + 1)]);
      }
      z3::expr licon_here = at_least_1(lic_at[v]);
      m.fact(z3::implies(li[v].used() && !licon_here, at_least_1(el)), "li.6: li1 area");
      m.fact(z3::implies(li[v].used() && !licon_here && !mc[v], at_least_2(el)), "li.6: li1 area");
      m.fact(z3::implies(m1[v].used(), at_least_1(em)), "m1.6: met1 area");
      m.fact(z3::implies(m1[v].used() && !mc[v], at_least_2(em)), "m1.6: met1 area");
    }

  for (int s = 0; s < S; ++s)
    for (int j = 0; j < GJ; ++j) {
      z3::expr_vector el(ctx);
      el.push_back(gsl[G(s, j)]);
      el.push_back(gsr[G(s, j)]);
      if (j > 0) el.push_back(gv[G(s, j - 1)]);
      if (j + 1 < GJ) el.push_back(gv[G(s, j)]);
      z3::expr cut = j == 1 ? pc[s] : F;
      m.fact(z3::implies(gl[G(s, j)].used() && !cut, at_least_2(el)), "li.6: li1 area");
    }

  // ---- pins: li1 under a site track crossing, met1 kept clear for the block router's via
  const long pad = t.mcon / 2 + std::max(t.m1_encl, t.m1_encl1);  // square access pad, either way round
  const long keep = std::max(pad, pin_pad) + t.m1_space + pad;       // to a cell met1 pad
  std::map<std::string, std::vector<std::pair<Access, z3::expr>>> cand;
  for (auto& pin : c.pins) {
    if (pin == "VPWR" || pin == "VGND" || pin == "VPB" || pin == "VNB") continue;
    bool touches = false;
    for (int r = 0; r < 2; ++r)
      for (int k = 0; k <= S; ++k) touches |= p.node[r][k] == pin && p.contacted[r][k];
    for (auto& g : p.gate) touches |= g == pin;
    if (!touches) throw NetlistError(c.name + ": pin " + pin + " touches no device");
    int n = id[pin];
    z3::expr_vector any(ctx);
    for (int tt = 0; tt < T; ++tt) {
      if (R.y[tt] - pad - t.rail_met1_w / 2 < t.m1_space || t.height - t.rail_met1_w / 2 - (R.y[tt] + pad) < t.m1_space) continue;
      for (long x = t.track_offset_x; x < p.width_units; x += t.track_pitch_x) {
        // Between two contact columns the track edge covers the point; beyond an end column a stub.
        int k = 0;
        while (k + 1 < K && X(k + 1) < x) ++k;
        bool stub = x < X(0) || x > X(K - 1) || x == X(k);
        z3::expr a = m.flag("pin_" + pin + "_" + std::to_string(x) + "_" + std::to_string(tt));
        z3::expr under = stub ? li[V(k, tt)].is(n) : hli[V(k, tt)] && li[V(k, tt)].is(n);
        if (!stub && std::abs(tt - tg) <= 1)  // through the gate column vertex: the half that covers x
          under = li[V(k, tt)].is(n) && (x <= p.X[2 * k + 1] ? gsl[G(k, tt - tg + 1)] : gsr[G(k, tt - tg + 1)]);
        m.fact(z3::implies(a, under), "pin: li1 of its net under the access point");
        for (int k2 = 0; k2 < K; ++k2)
          for (int t2 = std::max(0, tt - 1); t2 <= std::min(T - 1, tt + 1); ++t2)
            if (std::abs(X(k2) - x) < keep && std::abs(R.y[t2] - R.y[tt]) < keep)
              m.fact(z3::implies(a, !m1[V(k2, t2)].used()), "pin access: no cell met1 within m1.2 of the router's via");
        cand[pin].push_back({Access{pin, k, tt, x, stub}, a});
        any.push_back(a);
      }
    }
    if (any.empty()) throw NetlistError(c.name + ": pin " + pin + " has no access point on the track grid");
    m.fact(at_least_1(any), "pin: an access point on the li1 track grid");
    // A part's pin is joined to the other parts at its one access point, through the part's pin node: a
    // second access would be li1 joined to the net only through that node, an island once drawn.
    if (pin_pad > 0) m.fact(at_most_1(any), "pin of a part: one access point");
  }
  for (auto i = cand.begin(); i != cand.end(); ++i)
    for (auto j = std::next(i); j != cand.end(); ++j)
      for (auto& [a, va] : i->second)
        for (auto& [bb, vb] : j->second)
          if (std::abs(a.x - bb.x) < 2 * pad + t.m1_space && std::abs(R.y[a.t] - R.y[bb.t]) < 2 * pad + t.m1_space)
            m.fact(!(va && vb), "pin access: the router's vias of two pins keep m1.2");

  // ---- connectivity as flows: one path a terminal, from its net's root (the rail, else the first
  // terminal) through vertices of that net. Paths are clauses only, which SAT propagates well.
  struct Edge { int a, b; z3::expr use; };
  std::vector<Edge> E;
  const int LI = 0, M1 = K * T, PC = 2 * K * T, RG = PC + S * GJ, RP = RG + 1, GR = RP + 1;  // PC: gate column vertices
  const int PN = GR + static_cast<int>(groups.size());
  std::vector<int> node_net(PN + static_cast<int>(cand.size()), -1);  // -1: a grid vertex of variable net
  node_net[RG] = GND;
  node_net[RP] = PWR;
  for (size_t g = 0; g < groups.size(); ++g) node_net[GR + g] = groups[g].net;
  std::map<std::string, int> pin_node;
  for (auto& [pin, cs] : cand) {
    pin_node[pin] = PN + static_cast<int>(pin_node.size());
    node_net[pin_node[pin]] = id[pin];
  }
  for (int k = 0; k < K; ++k)
    for (int tt = 0; tt < T; ++tt) {
      int v = V(k, tt);
      if (k + 1 < K) { E.push_back({LI + v, LI + V(k + 1, tt), hli[v]}); E.push_back({M1 + v, M1 + V(k + 1, tt), hm1[v]}); }
      if (tt + 1 < T) { E.push_back({LI + v, LI + V(k, tt + 1), vli[v]}); E.push_back({M1 + v, M1 + V(k, tt + 1), vm1[v]}); }
      E.push_back({LI + v, M1 + v, mc[v]});
    }
  for (int k = 0; k < K; ++k) {
    E.push_back({RG, LI + V(k, 0), dli[k]});
    E.push_back({RG, M1 + V(k, 0), dm1[k]});
    E.push_back({RP, LI + V(k, T - 1), uli[k]});
    E.push_back({RP, M1 + V(k, T - 1), um1[k]});
  }
  for (int s = 0; s < S; ++s)
    for (int j = 0; j < GJ; ++j) {
      E.push_back({PC + G(s, j), LI + V(s, gt(j)), gsl[G(s, j)]});
      E.push_back({PC + G(s, j), LI + V(s + 1, gt(j)), gsr[G(s, j)]});
      if (j + 1 < GJ) E.push_back({PC + G(s, j), PC + G(s, j + 1), gv[G(s, j)]});
    }
  for (size_t g = 0; g < groups.size(); ++g)
    for (size_t i = 0; i < groups[g].k.size(); ++i) {
      int at = groups[g].at[i];
      E.push_back({GR + static_cast<int>(g), at >= 0 ? LI + at : PC + (-1 - at), groups[g].k[i]});  // -1-at: a gate column vertex
    }
  for (auto& [pin, cs] : cand)
    for (auto& [a, va] : cs) E.push_back({pin_node[pin], LI + V(a.c, a.t), va});
  auto is_grid = [&](int x) { return x < RG; };
  auto on_net = [&](int x, int n) {
    if (x < M1) return li[x - LI].is(n);
    if (x < PC) return m1[x - M1].is(n);
    if (x < RG) return gl[x - PC].is(n);
    return ctx.bool_val(node_net[x] == n);
  };

  std::map<int, std::vector<int>> term;
  term[GND].push_back(RG);
  term[PWR].push_back(RP);
  for (size_t g = 0; g < groups.size(); ++g) term[groups[g].net].push_back(GR + static_cast<int>(g));
  for (auto& [pin, nd] : pin_node) term[id[pin]].push_back(nd);
  const int NODES = static_cast<int>(node_net.size());
  std::vector<z3::expr_vector> on_path;
  for (int x = 0; x < RG; ++x) on_path.emplace_back(ctx);
  int ncom = 0;
  // One path of net n from src to dst, present when `active` holds.
  auto path = [&](int n, int src, int dst, const z3::expr& active) {
    std::vector<z3::expr_vector> in, out;
    for (int i = 0; i < NODES; ++i) { in.emplace_back(ctx); out.emplace_back(ctx); }
    for (size_t e = 0; e < E.size(); ++e) {
      const Edge& ed = E[e];
      // Grid vertices carry any path of their net; other nodes only as this path's ends.
      auto ok = [&](int x) { return x < RG || (node_net[x] == n && (x == src || x == dst)); };
      if (!ok(ed.a) || !ok(ed.b)) continue;
      for (int dir = 0; dir < 2; ++dir) {
        int from = dir ? ed.b : ed.a, to = dir ? ed.a : ed.b;
        if (to == src || from == dst) continue;
        z3::expr f = ctx.bool_const(("f" + std::to_string(ncom) + "_" + std::to_string(e) + "_" + std::to_string(dir)).c_str());
        m.fact(z3::implies(f, ed.use && on_net(from, n) && on_net(to, n)), kConn);
        out[from].push_back(f);
        in[to].push_back(f);
      }
    }
    for (int x = 0; x < NODES; ++x) {
      if (in[x].empty() && out[x].empty()) continue;
      if (x == src) { m.fact((at_least_1(out[x]) == active) && at_most_1(out[x]), kConn); continue; }
      if (x == dst) { m.fact((at_least_1(in[x]) == active) && at_most_1(in[x]), kConn); continue; }
      m.fact(at_least_1(in[x]) == at_least_1(out[x]), kConn);
      if (in[x].size() > 1) m.fact(at_most_1(in[x]), kConn);
      if (out[x].size() > 1) m.fact(at_most_1(out[x]), kConn);
      if (is_grid(x)) {
        for (auto&& f : in[x]) on_path[x].push_back(f);
        for (auto&& f : out[x]) on_path[x].push_back(f);
      }
    }
    if (in[dst].empty()) throw SolveError("terminal of net " + R.nets[n] + " has no way in");
    ++ncom;
  };
  for (auto& [n, ts] : term)
    for (size_t q = 1; q < ts.size(); ++q) path(n, ts[0], ts[q], ctx.bool_val(true));
  // No wire off the paths: a used vertex carries a path, or is a cut (a second contact, a stack, li1
  // under two poly contacts). (A loop of flow apart from every terminal also carries "a path": the
  // lazy facts below forbid it.)
  std::vector<z3::expr> used_at;
  for (int x = 0; x < RG; ++x) used_at.push_back(x < M1 ? li[x - LI].used() : x < PC ? m1[x - M1].used() : gl[x - PC].used());
  for (int x = 0; x < RG; ++x) {
    const z3::expr& used = used_at[x];
    z3::expr why_used = at_least_1(on_path[x]);
    if (x < M1) {
      int v = x - LI, k = v / T, tt = v % T;
      why_used = why_used || at_least_1(lic_at[v]);
      if (tt == tg)
        for (int s : {k - 1, k})
          if (s >= 0 && s < S) why_used = why_used || dbl[s];
    } else if (x >= PC && (x - PC) % GJ == 1) {
      why_used = why_used || pc[(x - PC) / GJ];
    }
    m.fact(z3::implies(used, why_used), "no wire off the paths between terminals");
  }

  // ---- no island: flow conservation holds on a loop of flow apart from every terminal, drawn as a
  // ring of li1 or met1 (and the mcon on it) joined to nothing. A set of grid vertices holding no
  // terminal, if any of it is drawn, is left by a drawn wire; such sets are too many to state, so each
  // is stated when a model draws it alone (subtour elimination, as for tours).
  m.lazy(
      [&](const z3::model& md) {
        std::vector<int> up(NODES);
        for (int x = 0; x < NODES; ++x) up[x] = x;
        auto find = [&](int x) {
          while (up[x] != x) x = up[x] = up[up[x]];
          return x;
        };
        for (auto& ed : E)
          if (!ed.use.is_false() && md.eval(ed.use, true).is_true()) up[find(ed.a)] = find(ed.b);
        std::vector<bool> held(NODES, false);  // the component holds a rail, a cut group or a pin
        for (int x = RG; x < NODES; ++x) held[find(x)] = true;
        std::map<int, std::vector<int>> apart;
        for (int x = 0; x < RG; ++x)
          if (!held[find(x)] && md.eval(used_at[x], true).is_true()) apart[find(x)].push_back(x);
        std::vector<z3::expr> cuts;
        for (auto& [root, I] : apart) {
          std::set<int> in(I.begin(), I.end());
          z3::expr_vector leave(ctx);
          for (auto& ed : E)
            if (!ed.use.is_false() && in.count(ed.a) != in.count(ed.b)) leave.push_back(ed.use);
          for (int x : I) cuts.push_back(z3::implies(used_at[x], at_least_1(leave)));
        }
        return cuts;
      },
      "no island: drawn metal apart from every terminal is left by a wire");

  // ---- tidiness after the yield rules: short wires, few cuts
  for (int v = 0; v < K * T; ++v) {
    for (auto* e : {&hli[v], &vli[v]})
      if (!e->is_false()) m.tidy(!*e, 2);
    for (auto* e : {&hm1[v], &vm1[v]})
      if (!e->is_false()) m.tidy(!*e, 3);
    m.tidy(!mc[v], 4);
  }
  for (int k = 0; k < K; ++k)
    for (auto* e : {&dli[k], &uli[k], &dm1[k], &um1[k]}) m.tidy(!*e, 2);
  for (int i = 0; i < S * GJ; ++i) {
    for (auto* e : {&gsl[i], &gsr[i]}) m.tidy(!*e, 1);
    if (!gv[i].is_false()) m.tidy(!gv[i], 2);
  }

  try {
    m.solve_descent(b.rlimit / 20);
  } catch (...) {
    b.used += m.rlimit_used();
    throw;
  }
  b.used += m.rlimit_used();
  if (std::getenv("SWALTGEN_DEBUG")) std::cerr << "routing rlimit " << m.rlimit_used() << "\n";

  auto bits = [&](const std::vector<z3::expr>& v) {
    std::vector<bool> o;
    for (auto& e : v) o.push_back(m.holds(e));
    return o;
  };
  for (int v = 0; v < K * T; ++v) {
    R.li.push_back(li[v].value(m));
    R.m1.push_back(m1[v].value(m));
  }
  R.hli = bits(hli); R.vli = bits(vli); R.hm1 = bits(hm1); R.vm1 = bits(vm1); R.mcon = bits(mc);
  R.dli = bits(dli); R.uli = bits(uli); R.dm1 = bits(dm1); R.um1 = bits(um1);
  R.double_gate = bits(dbl);
  R.gate_contact = bits(pc);
  R.stub_left = bits(gsl);
  R.stub_right = bits(gsr);
  R.riser = bits(gv);
  for (auto& g : gl) R.gate_li.push_back(g.value(m));
  R.licon.assign(K * T, false);
  for (auto& g : groups)
    for (size_t i = 0; i < g.k.size(); ++i)
      if (g.r >= 0 && m.holds(g.k[i])) R.licon[g.at[i]] = true;
  for (auto& [pin, cs] : cand)
    for (auto& [a, va] : cs)
      if (m.holds(va)) { R.pins.push_back(a); break; }
  for (auto& s : m.softs())
    if (!s.tidy) R.soft.push_back({s.what, s.met});
  for (auto& w : no_room) R.soft.push_back({w, false});
  return R;
}
