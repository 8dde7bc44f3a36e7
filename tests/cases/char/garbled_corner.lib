library (arithcells_fast_1p32V_m40C) {
  comment : "inputs sha256 12ab";
  cell (arc_xor2_1) {
  }
}
