// What every cell of the library shares: rails, wells, implant and area-id hints, power labels.
#include <sstream>

#include "cellgen.hpp"

void add_template(const Tech& t, Layout& l, bool logic) {
  const long W = l.width, H = l.height;
  for (long yc : {0L, H}) {
    l.add("metal1", {0, yc - t.rail_met1_w / 2, W, yc + t.rail_met1_w / 2});
    l.add("locali", {0, yc - t.rail_li1_w / 2, W, yc + t.rail_li1_w / 2});
    for (long xc = t.track_offset_x; xc + t.mcon / 2 <= W; xc += t.rail_mcon_pitch)
      l.add("viali", {xc - t.mcon / 2, yc - t.mcon / 2, xc - t.mcon / 2 + t.mcon, yc - t.mcon / 2 + t.mcon});
  }
  l.add("nwell", {-t.nwell_ext_x, t.nwell_bottom, W + t.nwell_ext_x, t.nwell_top});
  auto box = [](long x0, long y0, long x1, long y1) {
    std::ostringstream o;
    o << x0 << " " << y0 << " " << x1 << " " << y1;
    return o.str();
  };
  l.properties.push_back({"FIXED_BBOX", box(0, 0, W, H)});
  l.properties.push_back({"LEFclass", logic ? "CORE" : "CORE WELLTAP"});
  l.properties.push_back({"LEFsite", "swalt_site"});
  l.properties.push_back({"LEFsymmetry", "X Y"});
  // Implants span the full width at fixed heights, so neighbours abut edge to edge, never corner to corner.
  if (logic) {
    l.add("pwell", {0, 0, W, t.nwell_bottom});
    l.properties.push_back({"MASKHINTS_NSDM", box(0, t.implant_inset_y, W, t.implant_split)});
    l.properties.push_back({"MASKHINTS_PSDM", box(0, t.implant_split, W, H - t.implant_inset_y)});
  } else {
    l.properties.push_back({"MASKHINTS_PSDM", box(0, t.implant_inset_y, W, t.tap_psdm_top)});
    l.properties.push_back({"MASKHINTS_NSDM", box(0, t.tap_nsdm_bottom, W, H - t.implant_inset_y)});
    // Magic writes areaid.standardc by itself only for cells with std-cell FETs.
    l.properties.push_back({"MASKHINTS_STDCELL", box(0, 0, W, H)});
  }
  l.labels.push_back({"VGND", "metal1", {0, -t.rail_met1_w / 2, W, t.rail_met1_w / 2}, "bidirectional", "ground", 0});
  l.labels.push_back({"VPWR", "metal1", {0, H - t.rail_met1_w / 2, W, H + t.rail_met1_w / 2}, "bidirectional", "power", 0});
  if (logic) {
    l.labels.push_back({"VPB", "nwell", {0, t.nwell_bottom, W, t.nwell_top}, "bidirectional", "power", 0});
    l.labels.push_back({"VNB", "pwell", {0, 0, W, t.nwell_bottom}, "bidirectional", "ground", 0});
  }
}
