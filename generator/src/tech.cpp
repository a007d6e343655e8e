#include "tech.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace {
struct Entry {
  double value;
  std::string rule;
  int line;
};
}  // namespace

Tech Tech::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw TechError("rule table " + path + " cannot be read");
  std::map<std::string, Entry> table;
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    std::string line = raw.substr(0, raw.find('#'));
    std::istringstream ls(line);
    std::string name, value, rule, extra;
    if (!(ls >> name)) continue;
    std::string where = path + ":" + std::to_string(n) + ": entry '" + name + "'";
    if (!(ls >> value >> rule) || (ls >> extra))
      throw TechError(where + " is not 'name value rule-id'");
    if (table.count(name)) throw TechError(where + " is defined twice");
    char* end = nullptr;
    double v = std::strtod(value.c_str(), &end);
    if (*end != '\0' || !std::isfinite(v)) throw TechError(where + " has non-numeric value '" + value + "'");
    if (!std::isalpha(static_cast<unsigned char>(rule[0])))
      throw TechError(where + " has no rule ID");
    table[name] = {v, rule, n};
  }

  Tech t;
  t.path = path;
  auto get = [&](const std::string& name) -> const Entry& {
    auto it = table.find(name);
    if (it == table.end()) throw TechError(path + ": entry '" + name + "' is missing");
    t.rule_id[name] = it->second.rule;
    return it->second;
  };
  t.grid_um = get("grid").value;
  if (t.grid_um <= 0) throw TechError(path + ": entry 'grid' must be positive");
  // A length must sit on the manufacturing grid; anything else is a broken table, not a rounding job.
  auto len = [&](const std::string& name) -> long {
    const Entry& e = get(name);
    double units = e.value / t.grid_um;
    long r = std::lround(units);
    if (std::fabs(units - r) > 1e-6 || r < 0)
      throw TechError(path + ":" + std::to_string(e.line) + ": entry '" + name + "' = " +
                      std::to_string(e.value) + " is not a non-negative multiple of the grid");
    return r;
  };
  t.height = len("cell.height");
  t.site = len("site.width");
  t.track_pitch_y = len("track.pitch.y");
  t.track_offset_y = len("track.offset.y");
  t.track_pitch_x = len("track.pitch.x");
  t.track_offset_x = len("track.offset.x");
  t.rail_met1_w = len("rail.met1.width");
  t.rail_li1_w = len("rail.li1.width");
  t.rail_mcon_pitch = len("rail.mcon.pitch");
  t.nwell_bottom = len("nwell.bottom");
  t.nwell_top = len("nwell.top");
  t.nwell_ext_x = len("nwell.ext.x");
  t.implant_split = len("implant.split");
  t.polycont_y = len("polycont.y");
  t.implant_inset_y = len("implant.inset.y");
  t.tap_psdm_top = len("tap.psdm.top");
  t.tap_nsdm_bottom = len("tap.nsdm.bottom");
  t.inset_diff = len("edge.inset.diff");
  t.inset_poly = len("edge.inset.poly");
  t.inset_li1 = len("edge.inset.li1");
  t.latchup_max = len("latchup.max");
  t.diff_w = len("diff.width");
  t.diff_space = len("diff.space");
  t.gate_w_min = len("gate.w.min");
  t.nwell_encl_pdiff = len("nwell.encl.pdiff");
  t.nwell_space_ndiff = len("nwell.space.ndiff");
  t.nwell_encl_ntap = len("nwell.encl.ntap");
  t.nwell_space_ptap = len("nwell.space.ptap");
  t.nwell_w = len("nwell.width");
  t.poly_w = len("poly.width");
  t.poly_space = len("poly.space");
  t.poly_space_diff = len("poly.space.diff");
  t.poly_ext_gate = len("poly.ext.gate");
  t.diff_ext_gate = len("diff.ext.gate");
  t.licon = len("licon.size");
  t.licon_space = len("licon.space");
  t.licon_diff_encl = len("licon.diff.encl");
  t.licon_diff_encl1 = len("licon.diff.encl1");
  t.licon_tap_encl1 = len("licon.tap.encl1");
  t.licon_poly_encl = len("licon.poly.encl");
  t.licon_poly_encl1 = len("licon.poly.encl1");
  t.licon_gate_space = len("licon.gate.space");
  t.licon_poly_diff = len("licon.poly.diff");
  t.licon_psdm_space = len("licon.psdm.space");
  t.npc_encl = len("npc.encl.licon");
  t.npc_space = len("npc.space");
  t.li_w = len("li1.width");
  t.li_space = len("li1.space");
  t.li_encl1 = len("li1.encl.licon1");
  t.li_area_um2 = get("li1.area").value;
  t.mcon = len("mcon.size");
  t.mcon_space = len("mcon.space");
  t.m1_w = len("met1.width");
  t.m1_space = len("met1.space");
  t.m1_encl = len("met1.encl.mcon");
  t.m1_encl1 = len("met1.encl.mcon1");
  t.m1_area_um2 = get("met1.area").value;
  t.m1_hole_area_um2 = get("met1.hole.area").value;
  t.via1 = len("via1.size");
  t.via1_space = len("via1.space");
  t.m1_encl_via1 = len("met1.encl.via1");
  t.m1_encl_via1_1 = len("met1.encl.via1.1");
  t.m2_w = len("met2.width");
  t.m2_space = len("met2.space");
  t.m2_encl_via1 = len("met2.encl.via1");
  t.m2_encl_via1_1 = len("met2.encl.via1.1");
  t.m2_area_um2 = get("met2.area").value;
  t.implant_w = len("implant.width");
  t.implant_space = len("implant.space");
  t.implant_encl = len("implant.encl.diff");

  // Template facts that later code relies on: fail here, naming the entry, not deep in a solver.
  if (t.height % t.track_pitch_y) throw TechError(path + ": entry 'cell.height' is not a whole number of track.pitch.y");
  if (t.site != t.track_pitch_x) throw TechError(path + ": entry 'site.width' must equal track.pitch.x");
  if (t.nwell_bottom <= 0 || t.nwell_bottom >= t.height) throw TechError(path + ": entry 'nwell.bottom' lies outside the cell");
  if (t.nwell_top < t.height) throw TechError(path + ": entry 'nwell.top' lies below the cell top");
  if (t.inset_diff + t.nwell_ext_x < std::max(t.nwell_encl_ntap, t.nwell_encl_pdiff))
    throw TechError(path + ": entry 'nwell.ext.x' leaves diffusion at the cell edge outside difftap.8/difftap.10");
  if ((t.polycont_y - t.track_offset_y) % t.track_pitch_y || t.polycont_y <= t.nwell_bottom - t.track_pitch_y ||
      t.polycont_y >= t.nwell_bottom + t.track_pitch_y)
    throw TechError(path + ": entry 'polycont.y' must be a track next to nwell.bottom");
  if (t.implant_split - (t.polycont_y + t.licon - t.licon / 2) < t.licon_psdm_space)
    throw TechError(path + ": entry 'implant.split' is closer to the poly contacts than licon.9 allows");
  if (t.implant_split <= 0 || t.implant_split >= t.height) throw TechError(path + ": entry 'implant.split' lies outside the cell");
  if (t.implant_split - t.tap_psdm_top < t.implant_space || t.tap_nsdm_bottom - t.implant_split < t.implant_space)
    throw TechError(path + ": entries 'tap.psdm.top'/'tap.nsdm.bottom' must keep nsd.2 from the logic implants");
  if (2 * t.implant_inset_y < t.implant_space)
    throw TechError(path + ": entry 'implant.inset.y' is below half of nsd.2");
  if (t.tap_psdm_top >= t.tap_nsdm_bottom) throw TechError(path + ": entry 'tap.psdm.top' must lie below tap.nsdm.bottom");
  return t;
}
