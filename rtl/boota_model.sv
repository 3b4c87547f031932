`timescale 1ns / 1ps

module boota_model #(
  parameter string PARAMS = "",
  parameter real   UPDATE_NS = 0.1,
  parameter real   CS_UNITS = 2.0,
  parameter real   CF_UNITS = 1.0,
  // vin drives the cs bottom plates through this resistance per side, or directly at 0
  parameter real   SOURCE_KOHM = 0.0,
  // input-referred offset, set by the user (or +boota_model_offset_mv=MV); the parameter file gives its sigma
  parameter real   OFFSET_MV = 0.0
) (
  input  logic ph1,
  input  logic ph2,
  input  real  vin,
  output real  vout
);

  localparam real TWO_PI = 6.283185307179586;
  localparam int  SWING_POINTS = 7;
  localparam int  SCALARS = 10;

  // the parameter file's values, in its units
  real dc_gain_db, gm_ms, c_out_pf, doublet_zero_mhz, doublet_pole_mhz, second_pole_mhz;
  real slew_v_per_us, offset_sigma_mv, c_unit_pf, c_in_pf;
  real offset_mv;
  string scalar_name [0:SCALARS - 1] = '{"dc_gain_db", "gm_ms", "c_out_pf", "doublet_zero_mhz", "doublet_pole_mhz",
                                         "second_pole_mhz", "slew_v_per_us", "offset_sigma_mv", "c_unit_pf", "c_in_pf"};
  real swing_level [0:SWING_POINTS - 1];
  real inv_gain [0:SWING_POINTS - 1];
  real held_at [0:SWING_POINTS - 1];

  // stage, in V, ns, pF, mS and mA
  real cs, cf, c_total, alpha, beta, c_eff, c_one, gamma, wd, wn, k_doublet, i_max, vos, gain_zero;
  int  states;

  // state: output vo, second pole p, doublet d and, behind a source resistance, the charge q on cs
  real x [0:3];
  real t_last, vin_now, vin_held, y_final, hold_final;
  logic resetting;
  logic ready = 1'b0;

  // per regime (0 linear, 1 slewing): system matrix, eigenvalues and modes
  real system [0:1][0:3][0:3];
  real mode [0:1][0:3][0:3][0:3];
  real power [0:3][0:3][0:3];
  real lam_re [0:1][0:3];
  real lam_im [0:1][0:3];
  real b [0:3];
  real probe [0:3];
  real rate [0:3];

  function real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // parameter file: one "name = number" a line, where any text after the number makes the line unreadable
  task read_parameters;
    int fd, seen, index, number, slot;
    string path, line, name, rest, offset_text;
    real value;
    real scalar [0:SCALARS - 1];
    bit given [0:SCALARS + 2 * SWING_POINTS - 1];
    path = PARAMS;
    void'($value$plusargs("boota_model_params=%s", path));
    if (path == "") $fatal(1, "boota_model: no parameter file (PARAMS or +boota_model_params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "boota_model: cannot open %s", path);
    seen = 0;
    number = 0;
    for (int i = 0; i < SCALARS + 2 * SWING_POINTS; i++) given[i] = 1'b0;
    while ($fgets(line, fd)) begin
      number++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      rest = "";
      if ($sscanf(line, "level_%d = %f %s", index, value, rest) == 2 && index >= 0 && index < SWING_POINTS) begin
        slot = index;
        swing_level[index] = value;
      end else if ($sscanf(line, "inv_gain_%d = %f %s", index, value, rest) == 2 && index >= 0 && index < SWING_POINTS) begin
        slot = SWING_POINTS + index;
        inv_gain[index] = value;
      end else begin
        rest = "";
        if ($sscanf(line, "%s = %f %s", name, value, rest) != 2)
          $fatal(1, "boota_model: %s line %0d: unreadable line '%s'", path, number, line);
        slot = -1;
        for (int i = 0; i < SCALARS; i++)
          if (name == scalar_name[i]) slot = 2 * SWING_POINTS + i;
        if (slot < 0) $fatal(1, "boota_model: %s line %0d: unknown parameter %s", path, number, name);
        scalar[slot - 2 * SWING_POINTS] = value;
      end
      if (given[slot]) $fatal(1, "boota_model: %s line %0d: a parameter given twice", path, number);
      given[slot] = 1'b1;
      seen++;
    end
    $fclose(fd);
    if (seen != SCALARS + 2 * SWING_POINTS)
      $fatal(1, "boota_model: %s holds %0d of the %0d parameters", path, seen, SCALARS + 2 * SWING_POINTS);
    dc_gain_db = scalar[0];
    gm_ms = scalar[1];
    c_out_pf = scalar[2];
    doublet_zero_mhz = scalar[3];
    doublet_pole_mhz = scalar[4];
    second_pole_mhz = scalar[5];
    slew_v_per_us = scalar[6];
    offset_sigma_mv = scalar[7];
    c_unit_pf = scalar[8];
    c_in_pf = scalar[9];
    if (gm_ms <= 0 || c_out_pf <= 0 || doublet_zero_mhz <= 0 || doublet_pole_mhz <= 0 || second_pole_mhz <= 0
        || slew_v_per_us <= 0 || c_unit_pf <= 0 || c_in_pf < 0 || offset_sigma_mv < 0)
      $fatal(1, "boota_model: %s holds a non-physical value", path);
    for (int i = 0; i < SWING_POINTS; i++)
      if (inv_gain[i] <= 0 || (i > 0 && swing_level[i] <= swing_level[i - 1]))
        $fatal(1, "boota_model: %s: the swing levels must rise and their gains be positive", path);
    if (swing_level[0] >= 0 || swing_level[SWING_POINTS - 1] <= 0)
      $fatal(1, "boota_model: %s: the swing levels must span zero", path);

    offset_mv = OFFSET_MV;
    if ($value$plusargs("boota_model_offset_mv=%s", offset_text)) begin
      rest = "";
      if ($sscanf(offset_text, "%f %s", offset_mv, rest) != 1)
        $fatal(1, "boota_model: +boota_model_offset_mv=%s is not a number", offset_text);
    end
  endtask

  // static gain: 1/A between the swing levels is linear, and held at its end values beyond them
  function real inverse_gain(input real v);
    if (v <= swing_level[0]) return inv_gain[0];
    for (int i = 1; i < SWING_POINTS; i++)
      if (v <= swing_level[i])
        return inv_gain[i - 1] + (inv_gain[i] - inv_gain[i - 1]) * (v - swing_level[i - 1]) / (swing_level[i] - swing_level[i - 1]);
    return inv_gain[SWING_POINTS - 1];
  endfunction

  // the integral of 1/A from zero, segment by segment; held_at[i] keeps it at each swing level
  function real integral_from_zero(input real v);
    real low, high, sum, left, right;
    low = v < 0.0 ? v : 0.0;
    high = v < 0.0 ? 0.0 : v;
    sum = 0.0;
    for (int i = 0; i <= SWING_POINTS; i++) begin
      left = i == 0 ? -1e9 : swing_level[i - 1];
      right = i == SWING_POINTS ? 1e9 : swing_level[i];
      if (left < low) left = low;
      if (right > high) right = high;
      if (right > left) sum = sum + 0.5 * (inverse_gain(left) + inverse_gain(right)) * (right - left);
    end
    return v < 0.0 ? -sum : sum;
  endfunction

  // the input that holds the output at v
  function real hold_input(input real v);
    if (v <= swing_level[0]) return held_at[0] + inv_gain[0] * (v - swing_level[0]);
    for (int i = 1; i < SWING_POINTS; i++)
      if (v <= swing_level[i])
        return held_at[i - 1] + 0.5 * (inv_gain[i - 1] + inverse_gain(v)) * (v - swing_level[i - 1]);
    return held_at[SWING_POINTS - 1] + inv_gain[SWING_POINTS - 1] * (v - swing_level[SWING_POINTS - 1]);
  endfunction

  // summing node once settled, for the output v
  function real settled_error(input real v);
    return vos - alpha * (vin_now - vin_held) - beta * v;
  endfunction

  // settled output: settled_error(v) = hold_input(v)
  task settle_point;
    real v, f;
    v = settled_error(0.0) / beta;
    for (int i = 0; i < 50; i++) begin
      f = settled_error(v) - hold_input(v);
      v = v + f / (beta + inverse_gain(v));
      if (magnitude(f) < 1e-15) break;
    end
    y_final = v;
    hold_final = hold_input(v);
  endtask

  // transconductor current before the slew limit
  function real drive(input real p, input real d);
    return gm_ms * (k_doublet * p + (1.0 - k_doublet) * d);
  endfunction

  // time derivative at the state in probe; the static gain is linearized at the settled output with the
  // small-signal slope at zero, so that both regimes keep one system matrix
  task derivative(input real sign);
    real vx, vb, current, charge_rate, hold;
    current = sign != 0.0 ? sign * i_max : drive(probe[1], probe[2]);
    hold = hold_final + gain_zero * (probe[0] - y_final);
    if (states == 3) begin
      vx = -(alpha * (vin_now - vin_held) + beta * probe[0]);
      rate[0] = (current - gm_ms * hold) / c_eff;
      rate[3] = 0.0;
    end else begin
      vx = (cs * vin_held - probe[3] - cf * probe[0]) / (cf + c_in_pf);
      vb = probe[3] / cs - vx;
      charge_rate = (vin_now - vb) / SOURCE_KOHM;
      rate[0] = (current - gm_ms * hold + gamma * charge_rate) / c_one;
      rate[3] = charge_rate;
    end
    rate[1] = wn * (vx + vos - probe[1]);
    rate[2] = wd * (probe[1] - probe[2]);
  endtask

  // complex helpers on (re, im) pairs
  task multiply(input real ar, input real ai, input real br, input real bi, output real cr, output real ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask

  // eigenvalues of system[r]: the characteristic polynomial by Faddeev-LeVerrier, its roots by Durand-Kerner
  task eigenvalues(input int r);
    real coef [0:4];
    real acc [0:3][0:3];
    real next [0:3][0:3];
    real trace, scale, zr [0:3], zi [0:3], pr, pi, qr, qi, tr, ti, den, nr, ni;
    real row_re [0:3], row_im [0:3], sys [0:3][0:7], keep, factor;
    int n, count, best;
    n = states;
    for (int i = 0; i < n; i++)
      for (int j = 0; j < n; j++) acc[i][j] = 0.0;
    coef[n] = 1.0;
    for (int k = 1; k <= n; k++) begin
      for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) begin
          next[i][j] = i == j ? coef[n - k + 1] : 0.0;
          for (int l = 0; l < n; l++) next[i][j] = next[i][j] + system[r][i][l] * acc[l][j];
        end
      trace = 0.0;
      for (int i = 0; i < n; i++)
        for (int l = 0; l < n; l++) trace = trace + system[r][i][l] * next[l][i];
      coef[n - k] = -trace / k;
      for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) acc[i][j] = next[i][j];
    end

    // roots of the monic polynomial, started on a circle of the roots' scale
    scale = 0.0;
    for (int i = 0; i < n; i++)
      if ($pow(magnitude(coef[i]), 1.0 / (n - i)) > scale) scale = $pow(magnitude(coef[i]), 1.0 / (n - i));
    for (int i = 0; i < n; i++) begin
      zr[i] = scale * $cos(0.4 + TWO_PI * i / n);
      zi[i] = scale * $sin(0.4 + TWO_PI * i / n);
    end
    for (int iteration = 0; iteration < 500; iteration++) begin
      for (int i = 0; i < n; i++) begin
        pr = 1.0;
        pi = 0.0;
        for (int k = n - 1; k >= 0; k--) begin
          multiply(pr, pi, zr[i], zi[i], tr, ti);
          pr = tr + coef[k];
          pi = ti;
        end
        qr = 1.0;
        qi = 0.0;
        for (int j = 0; j < n; j++)
          if (j != i) begin
            multiply(qr, qi, zr[i] - zr[j], zi[i] - zi[j], tr, ti);
            qr = tr;
            qi = ti;
          end
        den = qr * qr + qi * qi;
        nr = (pr * qr + pi * qi) / den;
        ni = (pi * qr - pr * qi) / den;
        zr[i] = zr[i] - nr;
        zi[i] = zi[i] - ni;
      end
    end

    // real roots first, then each conjugate pair with its positive part first
    count = 0;
    for (int i = 0; i < n; i++)
      if (magnitude(zi[i]) <= 1e-9 * (magnitude(zr[i]) + 1e-12)) begin
        lam_re[r][count] = zr[i];
        lam_im[r][count] = 0.0;
        count++;
      end
    for (int i = 0; i < n; i++)
      if (zi[i] > 1e-9 * (magnitude(zr[i]) + 1e-12)) begin
        if (count + 2 > n) $fatal(1, "boota_model: eigenvalues without their conjugates");
        lam_re[r][count] = zr[i];
        lam_im[r][count] = zi[i];
        lam_re[r][count + 1] = zr[i];
        lam_im[r][count + 1] = -zi[i];
        count += 2;
      end
    if (count != n) $fatal(1, "boota_model: eigenvalues without their conjugates");

    // equal real roots make the interpolation singular, so part them by a share far below any fit's accuracy
    for (int i = 0; i < n; i++)
      for (int j = i + 1; j < n; j++)
        if (lam_im[r][i] == 0.0 && lam_im[r][j] == 0.0
            && magnitude(lam_re[r][i] - lam_re[r][j]) <= 1e-7 * (magnitude(lam_re[r][i]) + magnitude(lam_re[r][j]) + 1e-9))
          lam_re[r][j] = lam_re[r][j] * (1.0 + 1e-6) - 1e-9;

    // interpolation on the eigenvalues: exp(m t) = sum over rows i of f_i(t) mode_i, where a real
    // eigenvalue's row holds exp(lambda t) and a conjugate pair's two rows the real and imaginary parts
    // of exp(lambda t) for its positive member; mode_i = sum over k of inverse[k][i] m^k
    for (int i = 0; i < n; i++)
      for (int j = 0; j < n; j++) power[0][i][j] = i == j ? 1.0 : 0.0;
    for (int k = 1; k < n; k++)
      for (int i = 0; i < n; i++)
        for (int j = 0; j < n; j++) begin
          power[k][i][j] = 0.0;
          for (int l = 0; l < n; l++) power[k][i][j] = power[k][i][j] + power[k - 1][i][l] * system[r][l][j];
        end
    for (int i = 0; i < n; i++) begin
      row_re[0] = 1.0;
      row_im[0] = 0.0;
      for (int k = 1; k < n; k++)
        multiply(row_re[k - 1], row_im[k - 1], lam_re[r][i], magnitude(lam_im[r][i]), row_re[k], row_im[k]);
      for (int k = 0; k < n; k++) begin
        sys[i][k] = lam_im[r][i] < 0.0 ? row_im[k] : row_re[k];
        sys[i][n + k] = i == k ? 1.0 : 0.0;
      end
    end
    for (int col = 0; col < n; col++) begin
      best = col;
      for (int row = col + 1; row < n; row++)
        if (magnitude(sys[row][col]) > magnitude(sys[best][col])) best = row;
      for (int j = 0; j < 2 * n; j++) begin
        keep = sys[col][j];
        sys[col][j] = sys[best][j];
        sys[best][j] = keep;
      end
      if (sys[col][col] == 0.0) $fatal(1, "boota_model: singular interpolation");
      keep = sys[col][col];
      for (int j = 0; j < 2 * n; j++) sys[col][j] = sys[col][j] / keep;
      for (int row = 0; row < n; row++)
        if (row != col) begin
          factor = sys[row][col];
          for (int j = 0; j < 2 * n; j++) sys[row][j] = sys[row][j] - factor * sys[col][j];
        end
    end
    for (int i = 0; i < n; i++)
      for (int a = 0; a < n; a++)
        for (int c = 0; c < n; c++) begin
          mode[r][i][a][c] = 0.0;
          for (int k = 0; k < n; k++) mode[r][i][a][c] = mode[r][i][a][c] + sys[k][n + i] * power[k][a][c];
        end
  endtask

  // x(t) = exp(m t) x + (exp(m t) - 1) / m b in regime r
  task propagate(input int r, input real t);
    real next [0:3], f [0:3], g [0:3], mag, den, num_re, num_im, e_re, e_im, sum;
    int n;
    n = states;
    for (int i = 0; i < n; i++) begin
      if (lam_im[r][i] < 0.0) continue;
      mag = lam_re[r][i] * t < -700.0 ? 0.0 : $exp(lam_re[r][i] * t);
      e_re = mag * $cos(lam_im[r][i] * t);
      e_im = mag * $sin(lam_im[r][i] * t);
      f[i] = e_re;
      den = lam_re[r][i] * lam_re[r][i] + lam_im[r][i] * lam_im[r][i];
      if (den * t * t < 1e-20) begin
        g[i] = t;
        num_im = 0.0;
      end else begin
        num_re = e_re - 1.0;
        g[i] = (num_re * lam_re[r][i] + e_im * lam_im[r][i]) / den;
        num_im = (e_im * lam_re[r][i] - num_re * lam_im[r][i]) / den;
      end
      if (lam_im[r][i] > 0.0) begin
        f[i + 1] = e_im;
        g[i + 1] = num_im;
      end
    end
    for (int a = 0; a < n; a++) begin
      sum = 0.0;
      for (int i = 0; i < n; i++)
        for (int c = 0; c < n; c++) sum = sum + mode[r][i][a][c] * (f[i] * x[c] + g[i] * b[c]);
      next[a] = sum;
    end
    for (int a = 0; a < n; a++) x[a] = next[a];
  endtask

  // forcing term of the current inputs in regime sign (0 linear)
  task forcing(input real sign);
    for (int i = 0; i < 4; i++) probe[i] = 0.0;
    derivative(sign);
    for (int i = 0; i < 4; i++) b[i] = rate[i];
  endtask

  // system matrices: columns of the derivative at unit states, less its value at zero
  task build_systems;
    real base [0:3];
    for (int r = 0; r < 2; r++) begin
      for (int i = 0; i < 4; i++) probe[i] = 0.0;
      derivative(r);
      for (int i = 0; i < 4; i++) base[i] = rate[i];
      for (int j = 0; j < states; j++) begin
        for (int i = 0; i < 4; i++) probe[i] = i == j ? 1.0 : 0.0;
        derivative(r);
        for (int i = 0; i < states; i++) system[r][i][j] = rate[i] - base[i];
      end
      eigenvalues(r);
    end
  endtask

  // margin of the regime at the current state: positive while it holds
  function real margin(input real sign);
    return sign != 0.0 ? sign * drive(x[1], x[2]) - i_max : i_max - magnitude(drive(x[1], x[2]));
  endfunction

  // run the regime over dt, or up to where it ends, found by regula falsi (Illinois); dt keeps the rest
  task run_regime(input real sign, inout real dt);
    real start [0:3], low, high, mid, f_low, f_high, f_mid;
    int r, side;
    r = sign != 0.0 ? 1 : 0;
    for (int i = 0; i < 4; i++) start[i] = x[i];
    forcing(sign);
    propagate(r, dt);
    f_high = margin(sign);
    if (f_high >= 0.0) begin
      dt = 0.0;
      return;
    end

    low = 0.0;
    high = dt;
    for (int i = 0; i < 4; i++) x[i] = start[i];
    f_low = margin(sign);
    side = 0;
    for (int iteration = 0; iteration < 60 && high - low > 1e-5; iteration++) begin
      mid = f_low > 0.0 ? low + (high - low) * f_low / (f_low - f_high) : 0.5 * (low + high);
      if (mid <= low || mid >= high) mid = 0.5 * (low + high);
      for (int i = 0; i < 4; i++) x[i] = start[i];
      propagate(r, mid);
      f_mid = margin(sign);
      if (f_mid >= 0.0) begin
        low = mid;
        f_low = f_mid;
        if (side == 1) f_high = f_high / 2.0;
        side = 1;
      end else begin
        high = mid;
        f_high = f_mid;
        if (side == -1) f_low = f_low / 2.0;
        side = -1;
      end
    end
    for (int i = 0; i < 4; i++) x[i] = start[i];
    propagate(r, high);
    dt = dt - high;
  endtask

  // advance the state from the last event to now
  task advance(input real now);
    real dt;
    int switches;
    if (!ready) return;
    dt = now - t_last;
    t_last = now;
    if (resetting) begin
      for (int i = 0; i < 4; i++) x[i] = 0.0;
      x[3] = cs * vin_now;
      return;
    end
    settle_point();
    switches = 0;
    while (dt > 0.0) begin
      if (magnitude(drive(x[1], x[2])) > i_max) run_regime(drive(x[1], x[2]) > 0.0 ? 1.0 : -1.0, dt);
      else run_regime(0.0, dt);
      switches++;
      if (switches > 20) $fatal(1, "boota_model: slewing switched more than 20 times in one interval");
    end
  endtask

  initial begin
    read_parameters();
    cs = CS_UNITS * c_unit_pf;
    cf = CF_UNITS * c_unit_pf;
    c_total = cs + cf + c_in_pf;
    alpha = cs / c_total;
    beta = cf / c_total;
    c_eff = c_out_pf + cf * (1.0 - beta);
    c_one = c_out_pf + cf * c_in_pf / (cf + c_in_pf);
    gamma = cf / (cf + c_in_pf);
    wd = TWO_PI * doublet_pole_mhz * 1e-3;
    wn = TWO_PI * second_pole_mhz * 1e-3;
    k_doublet = doublet_pole_mhz / doublet_zero_mhz;
    i_max = slew_v_per_us * 1e-3 * c_eff;
    vos = offset_mv * 1e-3;
    gain_zero = inverse_gain(0.0);
    for (int i = 0; i < SWING_POINTS; i++) held_at[i] = integral_from_zero(swing_level[i]);
    states = SOURCE_KOHM > 0.0 ? 4 : 3;
    resetting = ph1 === 1'b1;
    vin_now = vin;
    vin_held = vin;
    y_final = 0.0;
    hold_final = 0.0;
    for (int i = 0; i < 4; i++) x[i] = 0.0;
    build_systems();
    t_last = $realtime;
    vout = 0.0;
    ready = 1'b1;
  end

  // with the plates driven directly, a step on vin moves the output at once through cs and cf
  always @(vin) begin
    advance($realtime);
    if (!resetting && states == 3) x[0] = x[0] + cf * alpha / c_eff * (vin - vin_now);
    vin_now = vin;
    if (resetting) begin
      vin_held = vin;
      x[3] = cs * vin;
    end
    vout = x[0];
  end

  always @(ph1 or ph2) begin
    if (ph1 === 1'b1 && ph2 === 1'b1) $error("boota_model: ph1 and ph2 overlap at %0t", $realtime);
    advance($realtime);
    resetting = ph1 === 1'b1;
    if (resetting) begin
      vin_held = vin_now;
      advance($realtime);
    end
    vout = x[0];
  end

  if (UPDATE_NS > 0.0) begin : waveform
    always begin
      #(UPDATE_NS);
      advance($realtime);
      vout = x[0];
    end
  end

endmodule
