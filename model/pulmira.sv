// Pulmira real-number model: the second-order CIFB loop, one step a clock
//
// The state is each integrator's differential output and summing-node voltage at the end of p2.
// Each phase is the charge balance of one summing node, with the amplifier's summing-node voltage
// given by its settled curve (offset, gain falling with swing, a hard output limit) plus what is
// not yet settled: the p2 step of either sign, linear and in step times its magnitude, and the
// load that the next stage's sampling puts on it in p1, each carried in part into the next phase.
// Capacitance that only one phase switches onto a summing node joins it with no differential
// charge and leaves with what the summing node then holds. Parameters come from a "name = value"
// file (+params=FILE), the input from one value a clock (+input=FILE, volts differential), and the
// bits go to +bits=FILE.

module pulmira_model;

  // parameter file, every name required once
  localparam int COUNT = 61;
  string names [COUNT] = '{
    "vfs", "vmid", "cs1", "ci1", "cs2", "ci2",
    "switched1_p1", "switched1_p2", "coupling1", "switched2_p1", "switched2_p2", "coupling2",
    "offset1", "inv_gain1", "gain_droop1", "gain_bend1", "parasitic_p1_1", "parasitic_p2_1", "injection1", "drift_p1_1", "carry_p2_1", "settle_up1",
    "settle_down1", "slew_up1", "slew_down1", "carry_p1_1", "kick1", "kick_bend1", "share1", "share_bend1", "leak1", "drift1", "transfer1",
    "cm1", "swing1",
    "offset2", "inv_gain2", "gain_droop2", "gain_bend2", "parasitic_p1_2", "parasitic_p2_2", "injection2", "drift_p1_2", "carry_p2_2", "settle_up2",
    "settle_down2", "slew_up2", "slew_down2", "carry_p1_2", "kick2", "kick_bend2", "share2", "share_bend2", "leak2", "drift2", "transfer2",
    "cm2", "swing2",
    "vn_ktc", "vn_amp", "osr"
  };
  real values [COUNT];
  bit seen [COUNT];

  function automatic real p(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "model: no parameter %s", name);
  endfunction

  task automatic read_params(input string path);
    int fd, status, line;
    string key, text, rest;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    line = 0;
    while (!$feof(fd)) begin
      status = $fgets(text, fd);
      line++;
      if (status == 0) break;
      if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
      status = $sscanf(text, "%s = %f%s", key, value, rest);
      if (status != 2) $fatal(1, "model: %s line %0d is not 'name = number': %s", path, line, text);
      begin
        int found = -1;
        for (int i = 0; i < COUNT; i++) if (names[i] == key) found = i;
        if (found < 0) $fatal(1, "model: %s line %0d names no parameter of the model: %s", path, line, key);
        if (seen[found]) $fatal(1, "model: %s line %0d gives %s twice", path, line, key);
        values[found] = value;
        seen[found] = 1;
      end
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "model: %s lacks %s", path, names[i]);
  endtask

  // parameters by name
  real vfs, vmid, osr, vn_ktc, vn_amp;
  real offset [1:2], inv_gain [1:2], gain_droop [1:2], gain_bend [1:2], carry_p2 [1:2], settle_up [1:2];
  real parasitic_p1 [1:2], parasitic_p2 [1:2], switched_p1 [1:2], switched_p2 [1:2], coupling [1:2], injection [1:2];
  real drift_p1 [1:2];
  real settle_down [1:2], slew_up [1:2], slew_down [1:2], carry_p1 [1:2], kick [1:2], leak [1:2];
  real kick_bend [1:2], share [1:2], share_bend [1:2];
  real drift [1:2], transfer [1:2], cm [1:2], swing [1:2];

  task automatic take_params();
    vfs = p("vfs"); vmid = p("vmid"); osr = p("osr");
    vn_ktc = p("vn_ktc"); vn_amp = p("vn_amp");
    for (int stage = 1; stage <= 2; stage++) begin
      string n = $sformatf("%0d", stage);
      offset[stage] = p({"offset", n});
      inv_gain[stage] = p({"inv_gain", n});
      gain_droop[stage] = p({"gain_droop", n});
      gain_bend[stage] = p({"gain_bend", n});
      parasitic_p1[stage] = p({"parasitic_p1_", n});
      parasitic_p2[stage] = p({"parasitic_p2_", n});
      injection[stage] = p({"injection", n});
      drift_p1[stage] = p({"drift_p1_", n});
      switched_p1[stage] = p({"switched", n, "_p1"}) / p({"ci", n});
      switched_p2[stage] = p({"switched", n, "_p2"}) / p({"ci", n});
      coupling[stage] = p({"coupling", n}) / p({"ci", n});
      carry_p2[stage] = p({"carry_p2_", n});
      settle_up[stage] = p({"settle_up", n});
      settle_down[stage] = p({"settle_down", n});
      slew_up[stage] = p({"slew_up", n});
      slew_down[stage] = p({"slew_down", n});
      carry_p1[stage] = p({"carry_p1_", n});
      kick[stage] = p({"kick", n});
      kick_bend[stage] = p({"kick_bend", n});
      share[stage] = p({"share", n});
      share_bend[stage] = p({"share_bend", n});
      leak[stage] = p({"leak", n});
      drift[stage] = p({"drift", n});
      transfer[stage] = p({"transfer", n});
      cm[stage] = p({"cm", n});
      swing[stage] = p({"swing", n});
    end
  endtask

  // amplifier: settled summing-node voltage for an output vo
  // The gain falls with the larger single-ended excursion from mid-rail, which the output
  // common mode shifts.
  function automatic real settled(input real vo, input int stage);
    real excursion = (vo < 0 ? -vo : vo) / 2 + (cm[stage] < vmid ? vmid - cm[stage] : cm[stage] - vmid);
    real square = excursion * excursion;
    return offset[stage] - vo * (inv_gain[stage] + gain_droop[stage] * square + gain_bend[stage] * square * square);
  endfunction

  // p1: the summing node keeps its charge, so vo - (1 + cp1) vx at the end of p2 becomes
  // vo - (1 + cp1 + k1) vx, where k1 is what p1 switches onto it and takes away at its end, less
  // the charge that p2's switches leave as they open, which follows the DAC level they held, and
  // a constant charge of p1's own switches. The
  // amplifier meanwhile settles what p2 left, the next stage's sampling load (vo against the last
  // DAC level) and the common-mode path's capacitors (vo against vcm), each with a slewing term
  // in its magnitude.
  task automatic hold(inout real vo, inout real vx, input int y_last, input int stage);
    real load = vo - vfs * y_last;
    real error = carry_p1[stage] * (vx - settled(vo, stage))
               + (kick[stage] + kick_bend[stage] * (load < 0 ? -load : load)) * load
               + (share[stage] + share_bend[stage] * (vo < 0 ? -vo : vo)) * vo;
    real held = 1 + parasitic_p1[stage], joined = held + switched_p1[stage];
    real next = vo, vx_end;
    for (int k = 0; k < 8; k++) begin
      vx_end = settled(next, stage) + error;
      next = vo + joined * vx_end - held * vx + injection[stage] * y_last + drift_p1[stage];
    end

    // a saturated output leaves the rest on the summing node
    if (next > swing[stage] || next < -swing[stage]) begin
      next = next > 0 ? swing[stage] : -swing[stage];
      vx_end = (next - vo + held * vx - injection[stage] * y_last - drift_p1[stage]) / joined;
    end
    vo = next;
    vx = vx_end;
  endtask

  // p2: charge balance with Cs on the summing node
  //   vo' - (1 + c + cp2 + k2) vx' = vo - (1 + cp2) vx + (1 + transfer) c (x - vfs y) - (leak + kc) vo + drift
  // with k2 what p2 switches onto the summing node besides Cs, kc the top-plate path's charge on
  // Cs per volt of output, and vx' the settled curve plus carry_p2 of p1's error and the step's
  // residual, whose term in step |step| stands for the slewing of the larger steps
  task automatic integrate(inout real vo, inout real vx, input real step, input real c, input int stage);
    real charge = vo - (1 + parasitic_p2[stage]) * vx + (1 + transfer[stage]) * step
                - (leak[stage] + coupling[stage]) * vo + drift[stage];
    real joined = 1 + c + parasitic_p2[stage] + switched_p2[stage];
    real size = step < 0 ? -step : step;
    real error = carry_p2[stage] * (vx - settled(vo, stage))
               + (step > 0 ? settle_up[stage] + slew_up[stage] * size : settle_down[stage] + slew_down[stage] * size) * step;
    real next = vo + step, vx_end;
    for (int k = 0; k < 8; k++) begin
      vx_end = settled(next, stage) + error;
      next = charge + joined * vx_end;
    end
    if (next > swing[stage] || next < -swing[stage]) begin
      next = next > 0 ? swing[stage] : -swing[stage];
      vx_end = (next - charge) / joined;
    end
    vo = next;
    vx = vx_end;
  endtask

  // seeded Gaussian source, Box-Muller on $random
  int seed;
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  string params_path, input_path, bits_path;
  real c1, c2, sigma;
  real v1, x1, v2, x2, u, step1, step2;
  int y, y_last, fd_in, fd_out, clocks, status;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=FILE is missing");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model: +input=FILE is missing");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model: +bits=FILE is missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_params(params_path);
    take_params();

    // loop coefficients from the capacitors of the netlist
    c1 = p("cs1") / p("ci1");
    c2 = p("cs2") / p("ci2");

    // in-band noise, input-referred, spread white over the Nyquist band
    sigma = $sqrt(vn_ktc * vn_ktc + vn_amp * vn_amp) * $sqrt(osr);

    fd_in = $fopen(input_path, "r");
    if (fd_in == 0) $fatal(1, "model: cannot open input %s", input_path);
    fd_out = $fopen(bits_path, "w");
    if (fd_out == 0) $fatal(1, "model: cannot write %s", bits_path);

    // reset: both integrators at the common mode, their amplifiers settled
    v1 = 0; v2 = 0;
    x1 = settled(0, 1); x2 = settled(0, 2);
    y_last = 1;
    clocks = 0;
    forever begin
      status = $fscanf(fd_in, "%f", u);
      if (status != 1) break;

      // p1: the quantizer reads v2, both integrators hold, the second samples the first
      y = v2 >= 0 ? 1 : -1;
      hold(v1, x1, y_last, 1);
      hold(v2, x2, y_last, 2);

      // p2: both integrators take their input less the DAC
      step1 = c1 * (u + sigma * gaussian() - vfs * y);
      step2 = c2 * (v1 - vfs * y);
      integrate(v1, x1, step1, c1, 1);
      integrate(v2, x2, step2, c2, 2);
      y_last = y;

      $fdisplay(fd_out, "%0d", y);
      clocks++;
    end
    if (!$feof(fd_in)) $fatal(1, "model: input %s line %0d is not a number", input_path, clocks + 1);
    $fclose(fd_in);
    $fclose(fd_out);
    $display("model: %0d clocks", clocks);
    $finish;
  end

endmodule
