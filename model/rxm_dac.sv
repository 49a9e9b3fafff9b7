// Tap, threshold and trim DACs: codes to volts at the summer input
module rxm_dac
  import rxm_pkg::*;
(
    input  logic [6:0] tap1,
    input  logic [6:0] tap2,
    input  logic [6:0] tap3,
    input  logic [6:0] dlev,
    input  logic [6:0] trim0,
    input  logic [6:0] trim1,
    input  logic [6:0] trime,
    input  real        tap_scale [4],
    input  real        dlev_scale,
    input  real        trim_scale,
    output real        tap_v [4],
    output real        dlev_v,
    output real        trim_v [3]
);

  always_comb begin
    tap_v[0]  = 0.0;
    tap_v[1]  = real'(code_value(tap1)) * tap_lsb[1] * tap_scale[1];
    tap_v[2]  = real'(code_value(tap2)) * tap_lsb[2] * tap_scale[2];
    tap_v[3]  = real'(code_value(tap3)) * tap_lsb[3] * tap_scale[3];
    dlev_v    = real'(code_value(dlev)) * dlev_lsb * dlev_scale;
    trim_v[0] = real'(code_value(trim0)) * trim_lsb[0] * trim_scale;
    trim_v[1] = real'(code_value(trim1)) * trim_lsb[1] * trim_scale;
    trim_v[2] = real'(code_value(trime)) * trim_lsb[2] * trim_scale;
  end

endmodule
