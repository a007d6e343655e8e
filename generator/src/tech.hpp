// The kit's rules and our template, as one plain struct loaded from rules/sky130_swalt.rules.
// Every length is held in grid units (0.005 um = one Magic unit at magscale 1 2).
#pragma once
#include <map>
#include <stdexcept>
#include <string>

struct TechError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Tech {
  double grid_um = 0;
  // template
  long height, site, track_pitch_y, track_offset_y, track_pitch_x, track_offset_x;
  long rail_met1_w, rail_li1_w, rail_mcon_pitch, nwell_bottom, nwell_top, nwell_ext_x, implant_split, polycont_y;
  long implant_inset_y, tap_psdm_top, tap_nsdm_bottom, inset_diff, inset_poly, inset_li1, latchup_max;
  // diffusion / wells
  long diff_w, diff_space, gate_w_min, nwell_encl_pdiff, nwell_space_ndiff, nwell_encl_ntap,
      nwell_space_ptap, nwell_w;
  // poly
  long poly_w, poly_space, poly_space_diff, poly_ext_gate, diff_ext_gate;
  // licon
  long licon, licon_space, licon_diff_encl, licon_diff_encl1, licon_tap_encl1, licon_poly_encl,
      licon_poly_encl1, licon_gate_space, licon_psdm_space, licon_poly_diff, npc_encl, npc_space;
  // li1 / mcon / met1
  long li_w, li_space, li_encl1, mcon, mcon_space, m1_w, m1_space, m1_encl, m1_encl1;
  double li_area_um2, m1_area_um2, m1_hole_area_um2;
  // via1 / met2 (the nets between the parts of a cell drawn in parts)
  long via1, via1_space, m1_encl_via1, m1_encl_via1_1, m2_w, m2_space, m2_encl_via1, m2_encl_via1_1;
  double m2_area_um2;
  // implants
  long implant_w, implant_space, implant_encl;

  std::map<std::string, std::string> rule_id;  // entry -> DRM rule ID, for reports
  std::string path;

  static Tech load(const std::string& path);
  double um(long units) const { return units * grid_um; }
};
