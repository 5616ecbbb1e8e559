// midlos real-number model
`timescale 1ns / 1ps

module midlos_model #(
    parameter int SEED = 0
) (
    input  real        vin,
    input  real        refh,
    input  real        refl,
    input  logic       clk,
    input  logic       en,
    input  logic       nocal,
    input  logic [4:0] code,
    output logic       sd,
    output logic       rdy
);

  // Parameters of one corner, read from the file named by +midlos_model=
  real tap_error_mv[32];
  real offset_mean_mv;
  real offset_sigma_mv;
  real raw_offset_mean_mv;
  real raw_offset_sigma_mv;
  real history_share;
  real delay_ns;
  real wake_ns;
  real rdy_ns;
  real noise_mv;
  integer seed;

  // Offsets of this instance, drawn from its own seed
  real offset_mv;
  real raw_offset_mv;
  integer instance_seed;

  // Timing state
  realtime enabled_at;
  integer enable_count = 0;
  real tap;
  real threshold;
  real noise;
  real last_vin;
  bit has_history = 1'b0;
  logic decision;

  function automatic real tap_voltage(input integer k);
    return refl + k * (refh - refl) / 32.0 + tap_error_mv[k] * 1e-3;
  endfunction

  // Read the parameter file
  initial begin : read_parameters
    string path, line, first, name, rest;
    integer file, count, index, found;
    real value;
    bit [9:0] seen;
    bit [31:0] taps_seen;
    seen = 0;
    taps_seen = 0;
    seed = 1;
    if (!$value$plusargs("midlos_model=%s", path))
      $fatal(1, "midlos_model: no parameter file, give +midlos_model=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "midlos_model: cannot open %0s", path);
    while ($fgets(line, file)) begin
      // Skip blank lines and comments
      if ($sscanf(line, "%s", first) != 1) continue;
      if (first[0] == "#") continue;

      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count != 2) $fatal(1, "midlos_model: garbled line in %0s: %0s", path, line);
      found = $sscanf(name, "tap_error_mv_%d", index);
      if (found == 1 && index >= 0 && index < 32) begin
        tap_error_mv[index] = value;
        taps_seen[index] = 1;
      end else if (name == "offset_mv") begin
        offset_mean_mv = value;
        seen[0] = 1;
      end else if (name == "offset_sigma_mv") begin
        offset_sigma_mv = value;
        seen[1] = 1;
      end else if (name == "raw_offset_mv") begin
        raw_offset_mean_mv = value;
        seen[2] = 1;
      end else if (name == "raw_offset_sigma_mv") begin
        raw_offset_sigma_mv = value;
        seen[3] = 1;
      end else if (name == "history_share") begin
        history_share = value;
        seen[4] = 1;
      end else if (name == "delay_ns") begin
        delay_ns = value;
        seen[5] = 1;
      end else if (name == "wake_ns") begin
        wake_ns = value;
        seen[6] = 1;
      end else if (name == "rdy_ns") begin
        rdy_ns = value;
        seen[7] = 1;
      end else if (name == "noise_mv") begin
        noise_mv = value;
        seen[8] = 1;
      end else if (name == "seed") begin
        seed = $rtoi(value);
        seen[9] = 1;
      end else
        $fatal(1, "midlos_model: unknown parameter %0s in %0s", name, path);
    end
    $fclose(file);
    if (seen[8:0] != 9'h1ff || taps_seen != 32'hffff_ffff)
      $fatal(1, "midlos_model: %0s lacks parameters (have %b, taps %h)", path, seen, taps_seen);
    if (offset_sigma_mv < 0 || raw_offset_sigma_mv < 0 || noise_mv < 0)
      $fatal(1, "midlos_model: negative sigma in %0s", path);
    draw_offsets();
  end

  // Draw the offsets of this instance
  // The seed is SEED, or a hash of the instance path when SEED is 0, so that every instance
  // draws its own offsets and a rerun draws the same. +midlos_seed=N gives every instance
  // another draw. The file's seed, which sets the input noise, is mixed with it too.
  task automatic draw_offsets();
    string path;
    integer run_seed, draw;
    path = $sformatf("%m");
    if (SEED != 0) instance_seed = SEED;
    else begin
      instance_seed = 32'h811c9dc5;
      for (int i = 0; i < path.len(); i++) instance_seed = (instance_seed ^ path[i]) * 32'h0100_0193;
    end
    if ($value$plusargs("midlos_seed=%d", run_seed)) instance_seed = instance_seed ^ (run_seed * 32'h9e37_79b9);

    // Mix the seed before the draw
    // The draws start a linear congruential generator, whose first outputs from nearby seeds
    // are correlated.
    draw = instance_seed;
    draw = (draw ^ (draw >>> 16)) * 32'h85eb_ca6b;
    draw = (draw ^ (draw >>> 13)) * 32'hc2b2_ae35;
    draw = draw ^ (draw >>> 16);
    offset_mv = offset_mean_mv + offset_sigma_mv * $dist_normal(draw, 0, 1_000_000) * 1e-6;
    raw_offset_mv = raw_offset_mean_mv + raw_offset_sigma_mv * $dist_normal(draw, 0, 1_000_000) * 1e-6;
    seed = seed ^ instance_seed;
  endtask

  // Power-down, ready and wake-up
  // Every delayed update carries the count of enables at its start and is dropped when
  // en has fallen since, so that an update still in flight cannot set sd or rdy in power-down.
  initial rdy = 1'b0;
  always @(en) begin
    if (en) begin
      enabled_at = $realtime;
      enable_count = enable_count + 1;
      fork
        update_rdy(enable_count);
      join_none
    end else begin
      rdy = 1'b0;
      sd = 1'b0;
      has_history = 1'b0;
    end
  end

  task automatic update_rdy(input integer count);
    #(rdy_ns);
    if (en && count == enable_count) rdy = 1'b1;
  endtask

  // Decide at each rising clock edge
  // The store keeps a share of the last decision's input against the tap. A decision is
  // released once it reaches sd no earlier than the wake-up time after en.
  initial sd = 1'b0;
  always @(posedge clk) begin
    if (en) begin
      tap = tap_voltage(code);
      threshold = tap + (nocal ? raw_offset_mv : offset_mv) * 1e-3;
      if (has_history) threshold = threshold + history_share * (last_vin - tap);
      noise = noise_mv > 0 ? $dist_normal(seed, 0, 1_000_000) * 1e-9 * noise_mv : 0.0;
      decision = vin + noise > threshold;
      last_vin = vin;
      has_history = 1'b1;
      if ($realtime + delay_ns >= enabled_at + wake_ns) begin
        fork
          update_sd(decision, enable_count);
        join_none
      end
    end
  end

  task automatic update_sd(input logic value, input integer count);
    #(delay_ns);
    if (en && count == enable_count) sd = value;
  endtask

endmodule
