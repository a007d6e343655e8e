// Logic cells: one row of NMOS and one of PMOS, gates in shared vertical columns, li1 routing in
// the channel between the rows. Every physical fact is one z3 constraint; the yield rules (two
// contacts a node, spacing at rule + one grid step) are soft.
#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "cellgen.hpp"
#include "model.hpp"

namespace {

struct Row {
  bool p;
  std::vector<Fet> fets;          // in column order, oriented: fets[i] spans nodes[i] .. nodes[i+1]
  std::vector<std::string> nodes;  // diffusion node nets, size = columns + 1
  long w;                          // device width, grid units
};

long to_units(const Tech& t, double um, const std::string& what) {
  long u = std::lround(um / t.grid_um);
  if (std::fabs(u * t.grid_um - um) > 1e-9) throw NetlistError(what + " is off the grid");
  return u;
}

// Orient each device so neighbours share a diffusion node (an Euler chain in column order).
Row make_row(const Tech& t, const std::vector<Fet>& fets, bool p, const std::string& cell) {
  Row r{p, fets, {}, 0};
  const std::string kind = p ? "PMOS" : "NMOS";
  const std::string rail = p ? "VPWR" : "VGND";
  for (size_t i = 0; i < r.fets.size(); ++i) {
    Fet& f = r.fets[i];
    long w = to_units(t, f.w_um, f.name + " w");
    if (i == 0) r.w = w;
    if (w != r.w) throw NetlistError(cell + ": " + kind + " widths differ within the row (" + f.name +
                                     "); one diffusion strip per row is all the generator draws yet");
    if (w < t.gate_w_min) throw NetlistError(cell + ": " + f.name + " w is below gate.w.min");
    if (i == 0) {
      // Start from the rail where there is a choice, so the shared node points inward.
      const Fet* next = r.fets.size() > 1 ? &r.fets[1] : nullptr;
      bool src_first = f.source == rail || (next && (f.drain == next->drain || f.drain == next->source));
      if (!src_first) std::swap(f.drain, f.source);
      r.nodes = {f.source, f.drain};
    } else {
      if (f.source == r.nodes.back()) {
      } else if (f.drain == r.nodes.back()) {
        std::swap(f.drain, f.source);
      } else {
        throw NetlistError(cell + ": " + kind + " " + f.name + " shares no diffusion with its left neighbour; "
                           "a diffusion break is not drawn by the generator yet");
      }
      r.nodes.push_back(f.drain);
    }
  }
  return r;
}

}  // namespace

Result make_logic_cell(const Tech& t, const Cell& c, const GenOptions& o) {
  // ---- columns: one NMOS and one PMOS per gate net, in the schematic's NMOS order
  std::vector<Fet> nf, pf;
  for (auto& f : c.fets) (f.is_p() ? pf : nf).push_back(f);
  if (nf.empty() || nf.size() != pf.size())
    throw NetlistError(c.name + ": the generator pairs one NMOS with one PMOS per gate column");
  std::vector<Fet> pord;
  std::set<std::string> used;
  for (auto& n : nf) {
    auto it = std::find_if(pf.begin(), pf.end(), [&](const Fet& p) { return p.gate == n.gate && !used.count(p.name); });
    if (it == pf.end()) throw NetlistError(c.name + ": NMOS " + n.name + " has no PMOS on gate " + n.gate);
    used.insert(it->name);
    if (it->l_um != n.l_um) throw NetlistError(c.name + ": " + n.name + " and " + it->name + " differ in l");
    pord.push_back(*it);
  }
  for (auto& f : c.fets) {
    std::string want = f.is_p() ? "VPB" : "VNB";
    if (f.bulk != want) throw NetlistError(c.name + ": " + f.name + " bulk must be " + want);
  }
  Row rows[2] = {make_row(t, nf, false, c.name), make_row(t, pord, true, c.name)};
  const size_t G = nf.size();

  // A node needs a contact unless it is a series node seen by exactly its two neighbours in one row.
  std::map<std::string, int> uses;
  for (auto& f : c.fets) { uses[f.drain]++; uses[f.source]++; uses[f.gate] += 2; }
  auto contacted = [&](const Row& r, size_t k) {
    if (k == 0 || k == G) return true;
    return c.has_pin(r.nodes[k]) || uses[r.nodes[k]] != 2;
  };

  Model m(t, o.rlimit, o.seed);
  const long H = t.height;
  const long XMAX = o.max_sites * t.site;
  z3::expr sites = m.var("sites", 1, o.max_sites);
  z3::expr W = sites * m.k(t.site);
  m.minimize(sites);

  // ---- rails (li1 under met1), fixed in y, as wide as the cell
  auto rail = [&](const std::string& net, long yc) -> VRect& {
    VRect& r = m.rect("rail_" + net, "locali", net, -1, XMAX, yc - t.rail_li1_w / 2 - 1, yc + t.rail_li1_w / 2 + 1);
    m.fact(r.x0 == m.k(0) && r.x1 == W && r.y0 == m.k(yc - t.rail_li1_w / 2) && r.y1 == m.k(yc + t.rail_li1_w / 2),
           "template: li1 rail " + net);
    return r;
  };
  VRect& rail_gnd = rail("VGND", 0);
  VRect& rail_pwr = rail("VPWR", H);

  // ---- gate and contact columns (x shared by both rows)
  long L = to_units(t, nf[0].l_um, nf[0].name + " l");
  std::vector<z3::expr> gx, cx;
  for (size_t i = 0; i < G; ++i) {
    long Li = to_units(t, nf[i].l_um, nf[i].name + " l");
    if (Li != L) throw NetlistError(c.name + ": gate lengths differ between columns");
    if (Li < t.poly_w) throw NetlistError(c.name + ": " + nf[i].name + " l is below poly.width");
    gx.push_back(m.var("gx" + std::to_string(i), 0, XMAX));
  }
  for (size_t k = 0; k <= G; ++k) cx.push_back(m.var("cx" + std::to_string(k), 0, XMAX));
  auto col_contacted = [&](size_t k) { return contacted(rows[0], k) || contacted(rows[1], k); };
  for (size_t k = 0; k <= G; ++k) {
    if (col_contacted(k)) {
      if (k > 0) {
        m.fact(cx[k] - (gx[k - 1] + m.k(L)) >= m.k(t.licon_gate_space), "licon.11a: contact column " + std::to_string(k) + " to gate left");
        m.soft(cx[k] - (gx[k - 1] + m.k(L)) >= m.k(t.licon_gate_space + 1), "licon.11a+grid column " + std::to_string(k), 1);
      }
      if (k < G) {
        m.fact(gx[k] - (cx[k] + m.k(t.licon)) >= m.k(t.licon_gate_space), "licon.11a: contact column " + std::to_string(k) + " to gate right");
        m.soft(gx[k] - (cx[k] + m.k(t.licon)) >= m.k(t.licon_gate_space + 1), "licon.11a+grid column " + std::to_string(k) + "'", 1);
      }
    } else {
      m.fact(gx[k] - (gx[k - 1] + m.k(L)) >= m.k(t.poly_space), "poly.2: gates beside series node " + std::to_string(k));
    }
  }

  // ---- diffusion rows
  VRect* diff[2];
  for (int ri = 0; ri < 2; ++ri) {
    Row& r = rows[ri];
    std::string nm = r.p ? "pdiff" : "ndiff";
    VRect& d = m.rect(nm, nm, "", 0, XMAX, 0, H);
    diff[ri] = &d;
    m.fact(d.y1 - d.y0 == m.k(r.w), nm + ": width from the schematic");
    m.fact(d.x0 >= m.k(t.inset_diff) && W - d.x1 >= m.k(t.inset_diff), "difftap.3: half spacing to the cell edge");
    m.fact(gx[0] - d.x0 >= m.k(t.diff_ext_gate) && d.x1 - (gx[G - 1] + m.k(L)) >= m.k(t.diff_ext_gate), "poly.7: diffusion past the outer gates");
    m.fact(cx[0] - d.x0 >= m.k(t.licon_diff_encl1) && d.x1 - (cx[G] + m.k(t.licon)) >= m.k(t.licon_diff_encl1), "licon.5c: end contacts inside diffusion");
    if (!r.p) {
      m.fact(d.y0 - m.k(t.poly_ext_gate) >= m.k(t.inset_poly), "poly.8 + poly.2: endcap clear of the bottom edge");
      m.fact(d.y0 - m.k(t.implant_inset_y) >= m.k(t.implant_encl), "nsd.5a: ndiff inside nsdm");
      m.fact(m.k(t.nwell_bottom) - d.y1 >= m.k(t.nwell_space_ndiff), "difftap.9: ndiff to nwell");
      m.fact(m.k(t.implant_split) - d.y1 >= m.k(t.implant_encl), "nsd.5a: ndiff below the implant split");
    } else {
      m.fact(d.y0 - m.k(t.nwell_bottom) >= m.k(t.nwell_encl_pdiff), "difftap.8: nwell around pdiff");
      m.fact(d.y0 - m.k(t.implant_split) >= m.k(t.implant_encl), "psd.5a: pdiff above the implant split");
      m.fact(m.k(H - t.inset_poly) - (d.y1 + m.k(t.poly_ext_gate)) >= 0, "poly.8 + poly.2: endcap clear of the top edge");
      m.fact(m.k(t.nwell_top) - d.y1 >= m.k(t.nwell_encl_pdiff), "difftap.8: nwell above pdiff");
      m.fact(m.k(H - t.implant_inset_y) - d.y1 >= m.k(t.implant_encl), "psd.5a: pdiff inside psdm");
    }
  }
  VRect& nd = *diff[0];
  VRect& pd = *diff[1];
  m.soft(m.k(t.nwell_bottom) - nd.y1 >= m.k(t.nwell_space_ndiff + 1), "difftap.9+grid", 1);

  // ---- gate strips
  for (size_t i = 0; i < G; ++i) {
    VRect& g = m.rect("gate" + std::to_string(i), "poly", nf[i].gate, 0, XMAX, 0, H);
    m.fact(g.x0 == gx[i] && g.x1 == gx[i] + m.k(L), "gate strip on its column");
    m.fact(g.y0 == nd.y0 - m.k(t.poly_ext_gate) && g.y1 == pd.y1 + m.k(t.poly_ext_gate), "poly.8: endcaps");
  }

  Result res;
  std::map<std::string, std::vector<VRect*>> terminals;  // signal net -> li shapes to be joined
  struct Stack { VRect* cut; z3::expr n; std::string net, where; };
  std::vector<Stack> stacks;

  // ---- diffusion contact stacks (vertical) with li1 over them
  for (int ri = 0; ri < 2; ++ri) {
    Row& r = rows[ri];
    VRect& d = *diff[ri];
    std::string cut_layer = r.p ? "pdiffc" : "ndiffc";
    long kmax = std::max(1L, (r.w - 2 * t.licon_diff_encl + t.licon_space) / (t.licon + t.licon_space));
    for (size_t k = 0; k <= G; ++k) {
      if (!contacted(r, k)) continue;
      std::string net = r.nodes[k];
      std::string id = cut_layer + std::to_string(k);
      z3::expr n = m.var(id + ".n", 1, kmax);
      VRect& s = m.rect(id, cut_layer, net, 0, XMAX, 0, H);
      m.fact(s.x0 == cx[k] && s.x1 == cx[k] + m.k(t.licon), id + " on its column");
      m.fact(s.y1 - s.y0 == n * m.k(t.licon + t.licon_space) - m.k(t.licon_space), id + ": licon.1/licon.2 stack");
      m.fact(s.y0 - d.y0 >= m.k(t.licon_diff_encl) && d.y1 - s.y1 >= m.k(t.licon_diff_encl), "licon.5a: " + id + " in diffusion");
      m.soft(n >= m.k(2), "two contacts on " + net + " (" + (r.p ? "p" : "n") + " diffusion)", 10);
      VRect& li = m.rect("li_" + id, "locali", net, -t.height, XMAX, -t.height, 2 * H);
      m.fact(li.x0 <= s.x0 && li.x1 >= s.x1 && s.y0 - li.y0 >= m.k(t.li_encl1) && li.y1 - s.y1 >= m.k(t.li_encl1),
             "li.5: li1 over " + id);
      if (net == (r.p ? "VPWR" : "VGND"))
        m.connect(li, r.p ? rail_pwr : rail_gnd, t.rail_li1_w, "li1 from " + id + " to its rail");
      else
        terminals[net].push_back(&li);
      stacks.push_back({&s, n, net, r.p ? "p diffusion" : "n diffusion"});
    }
  }

  // ---- gate contacts: a row of polycont on a poly pad in the channel
  for (size_t i = 0; i < G; ++i) {
    std::string net = nf[i].gate, id = "polycont" + std::to_string(i);
    z3::expr n = m.var(id + ".n", 1, 2);
    VRect& pc = m.rect(id, "polycont", net, 0, XMAX, 0, H);
    m.fact(pc.y1 - pc.y0 == m.k(t.licon) && pc.x1 - pc.x0 == n * m.k(t.licon + t.licon_space) - m.k(t.licon_space),
           id + ": licon.1/licon.2 row");
    m.fact(pc.y0 - nd.y1 >= m.k(t.licon_poly_diff) && pd.y0 - pc.y1 >= m.k(t.licon_poly_diff), "licon.14: " + id + " to diffusion");
    m.fact(m.k(t.implant_split) - pc.y1 >= m.k(t.licon_psdm_space), "licon.9: " + id + " to psdm");
    long edge = t.npc_encl + (t.npc_space + 1) / 2;
    m.fact(pc.x0 >= m.k(edge) && W - pc.x1 >= m.k(edge), "npc.2: half npc spacing to the cell edge");
    m.soft(n >= m.k(2), "two contacts on " + net + " (gate)", 10);
    VRect& pad = m.rect("pad" + std::to_string(i), "poly", net, 0, XMAX, 0, H);
    m.fact(pc.x0 - pad.x0 >= m.k(t.licon_poly_encl1) && pad.x1 - pc.x1 >= m.k(t.licon_poly_encl1) &&
               pc.y0 - pad.y0 >= m.k(t.licon_poly_encl) && pad.y1 - pc.y1 >= m.k(t.licon_poly_encl),
           "licon.8/8a: poly around " + id);
    m.fact(pad.y0 - nd.y1 >= m.k(t.poly_space_diff) && pd.y0 - pad.y1 >= m.k(t.poly_space_diff), "poly.4: pad off diffusion");
    m.fact(pad.x0 >= m.k(t.inset_poly) && W - pad.x1 >= m.k(t.inset_poly), "poly.2: half spacing to the cell edge");
    m.fact(pad.x0 < gx[i] + m.k(L) && pad.x1 > gx[i], "pad joins gate strip " + std::to_string(i));
    VRect& li = m.rect("li_" + id, "locali", net, 0, XMAX, 0, H);
    m.fact(li.x0 == pc.x0 && li.x1 == pc.x1 && pc.y0 - li.y0 == m.k(t.li_encl1) && li.y1 - pc.y1 == m.k(t.li_encl1),
           "li.5/li.6: li1 pad over " + id);
    terminals[net].push_back(&li);
    stacks.push_back({&pc, n, net, "gate"});
  }

  // ---- signal nets: a trunk in the channel and a stub from each terminal
  std::map<std::string, VRect*> anchor;  // a shape of the net for its pin
  for (auto& [net, terms] : terminals) {
    anchor[net] = terms.front();
    if (terms.size() < 2) continue;
    VRect& trunk = m.rect("trunk_" + net, "locali", net, 0, XMAX, 0, H);
    m.min_size(trunk, t.li_w);
    m.fact(trunk.y0 >= nd.y1 && trunk.y1 <= pd.y0, "trunk of " + net + " in the channel");
    anchor[net] = &trunk;
    for (size_t j = 0; j < terms.size(); ++j) {
      VRect& stub = m.rect("stub_" + net + std::to_string(j), "locali", net, 0, XMAX, 0, H);
      m.min_size(stub, t.li_w);
      m.connect(stub, *terms[j], t.li_w, "stub joins " + terms[j]->name);
      m.connect(stub, trunk, t.li_w, "stub joins trunk of " + net);
    }
  }

  // ---- pins: a li1 shape of the net crossing an x track and a y track
  std::map<std::string, VRect*> pins;
  for (auto& p : c.pins) {
    if (p == "VPWR" || p == "VGND" || p == "VPB" || p == "VNB") continue;
    if (!anchor.count(p)) throw NetlistError(c.name + ": pin " + p + " touches no device");
    VRect& pin = m.rect("pin_" + p, "locali", p, 0, XMAX, 0, H);
    z3::expr tx = m.var("trackx_" + p, 0, o.max_sites - 1), ty = m.var("tracky_" + p, 0, H / t.track_pitch_y - 1);
    z3::expr xc = tx * m.k(t.track_pitch_x) + m.k(t.track_offset_x);
    z3::expr yc = ty * m.k(t.track_pitch_y) + m.k(t.track_offset_y);
    m.fact(pin.x0 == xc - m.k(t.li_w / 2) && pin.x1 == xc + m.k(t.li_w - t.li_w / 2) &&
               pin.y0 == yc - m.k(t.li_w / 2) && pin.y1 == yc + m.k(t.li_w - t.li_w / 2),
           "pin " + p + " on the track grid");
    // The pin square joins the net through a li1 bridge of full width.
    VRect& br = m.rect("bridge_" + p, "locali", p, 0, XMAX, 0, H);
    m.min_size(br, t.li_w);
    m.connect(br, pin, t.li_w, "bridge to pin " + p);
    m.connect(br, *anchor[p], t.li_w, "bridge to net " + p);
    pins[p] = &pin;
  }

  // ---- every li1 and poly shape clear of the cell edges; spacing between nets
  for (auto& r : m.rects()) {
    if (r->name.rfind("rail_", 0) == 0) continue;
    if (r->layer == "locali") {
      m.fact(r->x0 >= m.k(t.inset_li1) && W - r->x1 >= m.k(t.inset_li1), "li.3: half spacing to the cell edge (" + r->name + ")");
      m.fact(r->y0 >= m.k(-t.rail_li1_w / 2) && r->y1 <= m.k(H + t.rail_li1_w / 2), "li1 within the rails (" + r->name + ")");
    }
  }
  m.space_layer("locali", t.li_space, "li.3");
  m.space_layer("poly", t.poly_space, "poly.2");
  m.space_layer("polycont", t.npc_space + 2 * t.npc_encl, "npc.2");

  m.minimize_wire();
  m.solve();

  // ---- write out
  Layout& l = res.layout;
  l.name = c.name;
  l.height = H;
  l.width = m.value(W);
  for (auto& r : m.rects()) {
    if (r->name.rfind("rail_", 0) == 0) continue;
    l.add(r->layer, m.value(*r));
  }
  // Gate areas become the std-cell FET types; the contact stacks become individual cuts.
  for (size_t i = 0; i < G; ++i) {
    long x0 = m.value(gx[i]);
    l.add("scnmos", {x0, m.value(nd.y0), x0 + L, m.value(nd.y1)});
    l.add("scpmos", {x0, m.value(pd.y0), x0 + L, m.value(pd.y1)});
  }
  for (auto& s : stacks) {
    Rect b = m.value(*s.cut);
    int n = static_cast<int>(m.value(s.n));
    auto& v = l.layers[s.cut->layer];
    v.erase(std::remove_if(v.begin(), v.end(), [&](const Rect& r) { return r.x0 == b.x0 && r.y0 == b.y0 && r.x1 == b.x1 && r.y1 == b.y1; }), v.end());
    for (int j = 0; j < n; ++j) {
      long step = j * (t.licon + t.licon_space);
      if (s.where == "gate") v.push_back({b.x0 + step, b.y0, b.x0 + step + t.licon, b.y1});
      else v.push_back({b.x0, b.y0 + step, b.x1, b.y0 + step + t.licon});
    }
    res.contacts.push_back({s.net, s.where, n});
  }
  add_template(t, l, true);
  for (auto& [p, r] : pins) {
    Label lb{p, "locali", m.value(*r), "", "signal", 0};
    bool drives = std::any_of(c.fets.begin(), c.fets.end(), [&](const Fet& f) { return f.drain == p || f.source == p; });
    lb.klass = drives ? "output" : "input";
    l.labels.push_back(lb);
  }
  for (auto& s : m.softs()) res.soft.push_back({s.what, s.met});
  res.rlimit_used = m.rlimit_used();
  res.rlimit = m.rlimit();
  return res;
}
