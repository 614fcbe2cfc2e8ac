// Boost presets, set by hand until the model's preset sweep writes this file

package tx_presets_pkg;

  localparam logic [4:0] PresetLong  = 5'd31;
  localparam logic [4:0] PresetShort = 5'd10;

endpackage
