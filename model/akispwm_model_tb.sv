// akispwm model testbench
`timescale 1ns / 1ps

module akispwm_model_tb;

  real step_s = 2e-9;
  real vbat_v = 3.6, vdd_v = 1.8, vref_v = 1.2;
  real load_before = 20e-3, load_after = 20e-3, step_at = 1.0, edge_s = 1e-6, stop_s = 100e-6;
  real enable_at = 1e-9;
  integer code = 5, forced = 0, every = 5, out = 0;
  string waves;

  real vbat, vdd, vref, iload, vpos, sw;
  logic clk = 1'b0, en = 1'b0, force_pwm;
  logic [2:0] dim;

  akispwm_model dut (
    .VBAT(vbat), .VDD(vdd), .VREF(vref), .CLK(clk),
    .DIM_P2(dim[2]), .DIM_P1(dim[1]), .DIM_P0(dim[0]), .FORCE_PWM(force_pwm), .EN(en),
    .ILOAD(iload), .VPOS(vpos), .SW(sw)
  );

  // Read the run from plusargs
  initial begin
    void'($value$plusargs("vbat=%f", vbat_v));
    void'($value$plusargs("vdd=%f", vdd_v));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("force=%d", forced));
    void'($value$plusargs("load_before=%f", load_before));
    void'($value$plusargs("load_after=%f", load_after));
    void'($value$plusargs("step_at=%f", step_at));
    void'($value$plusargs("edge=%f", edge_s));
    void'($value$plusargs("stop=%f", stop_s));
    void'($value$plusargs("enable_at=%f", enable_at));
    void'($value$plusargs("every=%d", every));
    if (!$value$plusargs("waves=%s", waves)) waves = "model_waves.txt";
    vbat = vbat_v;
    vdd = vdd_v;
    vref = vref_v;
    dim = code[2:0];
    force_pwm = forced[0];
    iload = load_before;
    step_s = dut.STEP;
    out = $fopen(waves, "w");
    if (out == 0) $fatal(1, "cannot write %s", waves);
    $fdisplay(out, "time on vpos vcap vbat ibat vdd ivdd iload vnom ve il");
    $display("model: code %0d, VBAT %g V, load %g A to %g A at %g s, stop %g s", code, vbat_v,
             load_before, load_after, step_at, stop_s);
  end

  // Bench sources: 1 MHz clock with its first rise at 0.5 us, enable
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end
  initial #(enable_at * 1e9) en = 1'b1;

  // Step the load with a linear edge
  always #(step_s * 1e9) begin
    real t;
    t = $realtime * 1e-9;
    if (t <= step_at) iload = load_before;
    else if (t >= step_at + edge_s) iload = load_after;
    else iload = load_before + (load_after - load_before) * (t - step_at) / edge_s;
  end

  // Write the waves half a step after each model step
  // Currents are averaged over the interval, so that their integral is kept.
  real ibat_sum = 0.0, ivdd_sum = 0.0;
  integer count = 0;
  initial begin
    #(step_s * 0.5e9);
    forever begin
      ibat_sum = ibat_sum + dut.ibat;
      ivdd_sum = ivdd_sum + dut.ivdd;
      count = count + 1;
      if (count == every) begin
        $fdisplay(out, "%.9e %.6e %.9e %.9e %.6e %.9e %.6e %.9e %.9e %.6e %.9e %.9e", $realtime * 1e-9,
                  dut.on ? vdd : 0.0, vpos, dut.vcap, vbat, ibat_sum / count, vdd, ivdd_sum / count,
                  iload, 2.0 + 0.1 * code, dut.ve, dut.il);
        ibat_sum = 0.0;
        ivdd_sum = 0.0;
        count = 0;
      end
      #(step_s * 1e9);
    end
  end

  initial begin
    #(stop_s * 1e9);
    $fclose(out);
    $display("model: done at %g s, VPOS %.6f V, VE %.6f V", $realtime * 1e-9, vpos, dut.ve);
    $finish;
  end

endmodule
