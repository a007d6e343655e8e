// The tap cell: a substrate tie (p+ tap, VGND) low and a well tie (n+ tap in nwell, VPWR) high,
// each a contact stack with li1 to its rail. Same z3 model as the logic cells.
#include "cellgen.hpp"
#include "model.hpp"

Result make_tap_cell(const Tech& t, const Cell& c, const GenOptions& o) {
  if (!c.fets.empty()) throw NetlistError(c.name + ": a tap cell has no devices");
  if (!c.has_pin("VPWR") || !c.has_pin("VGND")) throw NetlistError(c.name + ": a tap cell needs pins VPWR and VGND");
  Model m(t, o.rlimit, o.seed);
  const long H = t.height, XMAX = o.max_sites * t.site;
  z3::expr sites = m.var("sites", 1, o.max_sites);
  z3::expr W = sites * m.k(t.site);
  m.minimize(sites);

  Result res;
  struct Tie { std::string net, diff, cut; bool p_sub; };
  const Tie ties[2] = {{"VGND", "psubdiff", "psubdiffcont", true}, {"VPWR", "nsubdiff", "nsubdiffcont", false}};
  std::vector<std::tuple<VRect*, z3::expr, std::string>> stacks;
  for (auto& tie : ties) {
    VRect& d = m.rect(tie.diff, tie.diff, tie.net, 0, XMAX, 0, H);
    m.min_size(d, t.diff_w);
    m.fact(d.x0 >= m.k(t.inset_diff) && W - d.x1 >= m.k(t.inset_diff), "difftap.3: half spacing to the cell edge");
    if (tie.p_sub) {
      m.fact(d.y0 >= m.k(t.inset_diff), "difftap.3: half spacing to the bottom edge");
      m.fact(d.y0 - m.k(t.implant_inset_y) >= m.k(t.implant_encl), "psd.5a: tap inside psdm");
      m.fact(m.k(t.tap_psdm_top) - d.y1 >= m.k(t.implant_encl), "psd.5a: tap inside psdm");
      m.fact(m.k(t.nwell_bottom) - d.y1 >= m.k(t.nwell_space_ptap), "difftap.11: p tap to nwell");
    } else {
      m.fact(m.k(H - t.inset_diff) - d.y1 >= 0, "difftap.3: half spacing to the top edge");
      m.fact(m.k(H - t.implant_inset_y) - d.y1 >= m.k(t.implant_encl), "nsd.5a: tap inside nsdm");
      m.fact(d.y0 - m.k(t.tap_nsdm_bottom) >= m.k(t.implant_encl), "nsd.5a: tap inside nsdm");
      m.fact(d.y0 - m.k(t.nwell_bottom) >= m.k(t.nwell_encl_ntap), "difftap.10: nwell around n tap");
      m.fact(m.k(t.nwell_top) - d.y1 >= m.k(t.nwell_encl_ntap), "difftap.10: nwell above n tap");
    }
    z3::expr n = m.var(tie.cut + ".n", 1, 4);
    VRect& s = m.rect(tie.cut, tie.cut, tie.net, 0, XMAX, 0, H);
    m.fact(s.x1 - s.x0 == m.k(t.licon) && s.y1 - s.y0 == n * m.k(t.licon + t.licon_space) - m.k(t.licon_space),
           tie.cut + ": licon.1/licon.2 stack");
    m.fact(s.x0 >= d.x0 && d.x1 >= s.x1 && s.y0 - d.y0 >= m.k(t.licon_tap_encl1) && d.y1 - s.y1 >= m.k(t.licon_tap_encl1),
           "licon.7: " + tie.cut + " in tap");
    m.soft(n >= m.k(2), "two contacts on " + tie.net + " (tap)", 10);
    VRect& li = m.rect("li_" + tie.cut, "locali", tie.net, 0, XMAX, -H, 2 * H);
    m.fact(li.x0 <= s.x0 && li.x1 >= s.x1 && s.y0 - li.y0 >= m.k(t.li_encl1) && li.y1 - s.y1 >= m.k(t.li_encl1),
           "li.5: li1 over " + tie.cut);
    m.fact(li.x0 >= m.k(t.inset_li1) && W - li.x1 >= m.k(t.inset_li1), "li.3: half spacing to the cell edge");
    long rail_y = tie.p_sub ? 0 : H;
    m.fact(li.y0 <= m.k(rail_y - t.rail_li1_w / 2) && li.y1 >= m.k(rail_y + t.rail_li1_w / 2), "li1 from " + tie.cut + " to its rail");
    m.fact(li.y0 >= m.k(-t.rail_li1_w / 2) && li.y1 <= m.k(H + t.rail_li1_w / 2), "li1 within the rails");
    stacks.emplace_back(&s, n, tie.net);
  }
  m.space_layer("locali", t.li_space, "li.3");
  m.minimize_wire();
  m.solve();

  Layout& l = res.layout;
  l.name = c.name;
  l.height = H;
  l.width = m.value(W);
  for (auto& r : m.rects()) l.add(r->layer, m.value(*r));
  for (auto& [s, n, net] : stacks) {
    Rect b = m.value(*s);
    int k = static_cast<int>(m.value(n));
    auto& v = l.layers[s->layer];
    v.clear();
    for (int j = 0; j < k; ++j) {
      long step = j * (t.licon + t.licon_space);
      v.push_back({b.x0, b.y0 + step, b.x1, b.y0 + step + t.licon});
    }
    res.contacts.push_back({net, "tap", k});
  }
  add_template(t, l, false);
  for (auto& s : m.softs()) res.soft.push_back({s.what, s.met});
  res.rlimit_used = m.rlimit_used();
  res.rlimit = m.rlimit();
  return res;
}
