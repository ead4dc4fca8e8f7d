// Pocalm real-number model

`timescale 1ns / 1ps

module pocalm_model (
    input  logic wake,
    input  logic bias_en,
    input  logic floor_en,
    input  logic handover,
    input  logic unclamp,
    input  logic unmute,
    input  real  vin,
    output logic ready_p,
    output logic ready_n,
    output logic asleep,
    output real  vout,
    output real  idd
);

  `include "pocalm_model_params.svh"

  // Nodes, as deviations from the awake operating point referred to the common:
  //   0 inn  stage1's inverting input, between the input resistor and the feedback
  //   1 x1   stage1 output
  //   2 c1   between Cm1 and its nulling resistor R1
  //   3 g    stage2 output, both gates taken as one node
  //   4 out  OUT
  // The amplifier's four states are x1, c1, g and out. The inverter adds inn, and the
  // midpoint of the input resistor, which has no capacitance, is eliminated.
  //
  //   inn: Cin dinn + Cf d(inn - out) = Gb (mid - inn) + Gf (out - inn)
  //   x1:  C1 dx1 = gm1 (inn - vos) - (g1 + Gclamp) x1 + (c1 - x1) / R1
  //   c1:  Cm1 d(c1 - out) = (x1 - c1) / R1
  //   g:   C2 dg + Cm2 d(g - out) = gm2 x1 - g2 g
  //   out: (C3 + Cload) dout + Cm1 d(out - c1) + Cm2 d(out - g) + Cf d(out - inn)
  //          = -gm3 (g + k2 g^2 + ... + k7 g^7) - (g3 + 1 / Rload) out + Gf (inn - out)
  //
  // Written as M dx/dt = A x + s, one trapezoidal step of length h solves
  //   (M - h/2 A) x[n+1] = (M + h/2 A) x[n] + h/2 (s[n] + s[n+1]).
  localparam int N = 5;
  localparam int INN = 0, X1 = 1, C1N = 2, G = 3, OUT = 4;

  real h;
  real mass [0:N*N-1];
  real gain [0:N*N-1];
  real left_inv [0:N*N-1];
  real right [0:N*N-1];

  // Step in scalars, x[n+1] = P x[n] + qin (vin[n] + vin[n+1]) + qos + qnl (output stage
  // injection), which Icarus runs many times faster than loops over arrays
  real x0, x1, x2, x3, x4;
  real p00, p01, p02, p03, p04, p10, p11, p12, p13, p14, p20, p21, p22, p23, p24;
  real p30, p31, p32, p33, p34, p40, p41, p42, p43, p44;
  real qin0, qin1, qin2, qin3, qin4, qnl0, qnl1, qnl2, qnl3, qnl4, qos0, qos1, qos2, qos3, qos4;

  // Wake states, each from 0 to 1
  real bias_level, floor_level, hold_level, clamp_level, mute_level;
  logic powering_down;

  // The floor references fall in whatever the power-down leaves after the fade, the
  // clamp and the holds, and the bias is released inside their last 5 %.
  localparam real T_FLOOR_DOWN_US = T_SLEEP_US - T_SLEEP_FADE_US - T_CLAMP_US - T_HOLD_US;
  localparam real G_MIDPOINT = 1.0 / RIN1 + 1.0 / RIN2;
  real last_build_ns;
  logic moving;

  // Effective gains and conductances of the present wake state
  real gm1_now, gm2_now, gm3_now, g2_now, gclamp_now, gmute_now;
  real vin_last, iout;

  // Differential input of stage1, read by the open-loop gain testbench
  real vd;

  // Build the capacitance matrix once
  task build_mass;
    for (int k = 0; k < N * N; k++) mass[k] = 0.0;
    mass[INN*N+INN] = CIN + CF;
    mass[INN*N+OUT] = -CF;
    mass[X1*N+X1] = C1;
    mass[C1N*N+C1N] = CM1;
    mass[C1N*N+OUT] = -CM1;
    mass[G*N+G] = C2 + CM2;
    mass[G*N+OUT] = -CM2;
    mass[OUT*N+OUT] = C3 + CLOAD + CM1 + CM2 + CF;
    mass[OUT*N+INN] = -CF;
    mass[OUT*N+C1N] = -CM1;
    mass[OUT*N+G] = -CM2;
  endtask

  // Set the gains that follow the wake states
  task wake_gains;
    real shunt_fraction;
    gm1_now = GM1 * bias_level;
    gm2_now = GM2 * bias_level * (1.0 - hold_level);
    gm3_now = GM3 * floor_level;
    g2_now = G2 + G_HOLD * hold_level;
    gclamp_now = G_CLAMP * clamp_level + G_CLAMP_HOLD * hold_level;
    gmute_now = shunt(mute_level, powering_down);
  endtask

  // Shunt conductance from its ramp. The unmute fade is a MOS device in weak inversion,
  // exponential in its gate ramp. The power-down fade follows G = Gmid u / (1 - u), which
  // scales OUT by 1 - u, so OUT falls evenly over T_SLEEP_FADE_US.
  function real shunt(real level, logic down);
    if (down) return (level >= 1.0 || G_MIDPOINT * level >= G_MUTE_ON * (1.0 - level)) ? G_MUTE_ON :
                     G_MIDPOINT * level / (1.0 - level);
    if (level <= 0.0) return 0.0;
    return G_MUTE_ON * (10.0 ** (MUTE_DECADES * (level - 1.0)));
  endfunction

  // Ramp level that gives a shunt conductance under either law
  function real shunt_level(real conductance, logic down);
    if (down) return conductance / (conductance + G_MIDPOINT);
    if (conductance <= 0.0) return 0.0;
    return 1.0 + $log10(conductance / G_MUTE_ON) / MUTE_DECADES;
  endfunction

  // Build the conductance matrix and invert the step's left side
  task build_step;
    real gsum, ga, gb, gf, gr1, pivot, factor;
    real work [0:N*N-1];
    wake_gains();
    ga = 1.0 / RIN1;
    gb = 1.0 / RIN2;
    gf = 1.0 / RF;
    gr1 = 1.0 / R1;
    gsum = ga + gb + gmute_now;
    for (int k = 0; k < N * N; k++) gain[k] = 0.0;

    // inverter input
    gain[INN*N+INN] = gb * gb / gsum - gb - gf;
    gain[INN*N+OUT] = gf;

    // stage1 and the nulling resistor
    gain[X1*N+INN] = gm1_now;
    gain[X1*N+X1] = -(G1 + gclamp_now + gr1);
    gain[X1*N+C1N] = gr1;
    gain[C1N*N+X1] = gr1;
    gain[C1N*N+C1N] = -gr1;

    // stage2
    gain[G*N+X1] = gm2_now;
    gain[G*N+G] = -g2_now;

    // output stage, load and feedback
    gain[OUT*N+G] = -gm3_now;
    gain[OUT*N+OUT] = -(G3 + 1.0 / RLOAD + gf);
    gain[OUT*N+INN] = gf;

    for (int k = 0; k < N * N; k++) begin
      work[k] = mass[k] - 0.5 * h * gain[k];
      right[k] = mass[k] + 0.5 * h * gain[k];
      left_inv[k] = 0.0;
    end
    for (int k = 0; k < N; k++) left_inv[k*N+k] = 1.0;

    // invert by Gauss-Jordan with partial pivoting
    for (int col = 0; col < N; col++) begin
      int best;
      real swap;
      best = col;
      for (int row = col + 1; row < N; row++)
        if ((work[row*N+col] < 0 ? -work[row*N+col] : work[row*N+col]) >
            (work[best*N+col] < 0 ? -work[best*N+col] : work[best*N+col])) best = row;
      if (best != col)
        for (int k = 0; k < N; k++) begin
          swap = work[col*N+k]; work[col*N+k] = work[best*N+k]; work[best*N+k] = swap;
          swap = left_inv[col*N+k]; left_inv[col*N+k] = left_inv[best*N+k]; left_inv[best*N+k] = swap;
        end
      pivot = work[col*N+col];
      if (pivot == 0.0) $fatal(1, "pocalm_model: singular step matrix");
      for (int k = 0; k < N; k++) begin
        work[col*N+k] = work[col*N+k] / pivot;
        left_inv[col*N+k] = left_inv[col*N+k] / pivot;
      end
      for (int row = 0; row < N; row++)
        if (row != col) begin
          factor = work[row*N+col];
          for (int k = 0; k < N; k++) begin
            work[row*N+k] = work[row*N+k] - factor * work[col*N+k];
            left_inv[row*N+k] = left_inv[row*N+k] - factor * left_inv[col*N+k];
          end
        end
    end

    last_build_ns = $realtime;
    scalar_step();
  endtask

  // Fold the inputs into the scalar step
  task scalar_step;
    real product [0:N*N-1];
    real column_in, column_os;
    column_in = 0.5 * h / (RIN1 * RIN2 * (1.0 / RIN1 + 1.0 / RIN2 + gmute_now));
    column_os = -h * gm1_now * VOS;
    for (int row = 0; row < N; row++)
      for (int col = 0; col < N; col++) begin
        product[row*N+col] = 0.0;
        for (int k = 0; k < N; k++)
          product[row*N+col] = product[row*N+col] + left_inv[row*N+k] * right[k*N+col];
      end
    p00 = product[0];  p01 = product[1];  p02 = product[2];  p03 = product[3];  p04 = product[4];
    p10 = product[5];  p11 = product[6];  p12 = product[7];  p13 = product[8];  p14 = product[9];
    p20 = product[10]; p21 = product[11]; p22 = product[12]; p23 = product[13]; p24 = product[14];
    p30 = product[15]; p31 = product[16]; p32 = product[17]; p33 = product[18]; p34 = product[19];
    p40 = product[20]; p41 = product[21]; p42 = product[22]; p43 = product[23]; p44 = product[24];
    qin0 = left_inv[0*N+INN] * column_in; qin1 = left_inv[1*N+INN] * column_in;
    qin2 = left_inv[2*N+INN] * column_in; qin3 = left_inv[3*N+INN] * column_in;
    qin4 = left_inv[4*N+INN] * column_in;
    qnl0 = left_inv[0*N+OUT]; qnl1 = left_inv[1*N+OUT]; qnl2 = left_inv[2*N+OUT];
    qnl3 = left_inv[3*N+OUT]; qnl4 = left_inv[4*N+OUT];
    qos0 = left_inv[0*N+X1] * column_os; qos1 = left_inv[1*N+X1] * column_os;
    qos2 = left_inv[2*N+X1] * column_os; qos3 = left_inv[3*N+X1] * column_os;
    qos4 = left_inv[4*N+X1] * column_os;
  endtask

  // Move one ramp toward its target
  function real ramp(real level, real target, real time_us);
    real delta;
    delta = STEP_NS / (time_us * 1000.0);
    if (target > level) return (level + delta > target) ? target : level + delta;
    if (target < level) return (level - delta < target) ? target : level - delta;
    return level;
  endfunction

  // Power-down follows its own order without the sequencer: the shunt fades back on,
  // then the clamp closes, then the holds return, then the floor references fall, and
  // the bias is released once the floor ramp is under its threshold.
  task step_wake;
    logic down;
    down = !(wake && bias_en);

    // Carry the shunt's conductance across a change of direction
    if (down != powering_down) begin
      mute_level = shunt_level(shunt(mute_level, powering_down), down);
      powering_down = down;
    end

    if (down) begin
      mute_level = ramp(mute_level, 1.0, T_SLEEP_FADE_US);
      if (mute_level >= 1.0) clamp_level = ramp(clamp_level, 1.0, T_CLAMP_US);
      if (clamp_level >= 1.0) hold_level = ramp(hold_level, 1.0, T_HOLD_US);
      if (hold_level >= 1.0) floor_level = ramp(floor_level, 0.0, T_FLOOR_DOWN_US);
      if (floor_level < RELEASE_LEVEL) bias_level = ramp(bias_level, 0.0, T_BIAS_US);
    end else begin
      bias_level = ramp(bias_level, 1.0, T_BIAS_US);
      floor_level = ramp(floor_level, (floor_en && bias_level >= 1.0) ? 1.0 : 0.0, T_FLOOR_US);
      hold_level = ramp(hold_level, handover ? 0.0 : 1.0, T_HOLD_US);
      clamp_level = ramp(clamp_level, unclamp ? 0.0 : 1.0, T_CLAMP_US);
      mute_level = ramp(mute_level, unmute ? 0.0 : 1.0, T_MUTE_US);
    end
  endtask

  // Every ramp at the end of its travel for the present inputs
  function logic settled;
    logic down;
    down = !(wake && bias_en);
    if (down) return mute_level == 1.0 && clamp_level == 1.0 && hold_level == 1.0 &&
                     floor_level == 0.0 && bias_level == 0.0;
    return bias_level == 1.0 && floor_level == (floor_en ? 1.0 : 0.0) &&
           hold_level == (handover ? 0.0 : 1.0) && clamp_level == (unclamp ? 0.0 : 1.0) &&
           mute_level == (unmute ? 0.0 : 1.0);
  endfunction

  // Any sequencer edge restarts the ramps
  always @(wake, bias_en, floor_en, handover, unclamp, unmute) moving = 1'b1;

  // Start asleep
  initial begin
    moving = 1'b1;
    h = STEP_NS * 1e-9;
    x0 = 0.0; x1 = 0.0; x2 = 0.0; x3 = 0.0; x4 = 0.0;
    bias_level = 0.0;
    floor_level = 0.0;
    hold_level = 1.0;
    clamp_level = 1.0;
    mute_level = 1.0;
    powering_down = 1'b1;
    vin_last = 0.0;
    vout = 0.0;
    vd = 0.0;
    idd = 0.0;
    ready_p = 1'b0;
    ready_n = 1'b0;
    asleep = 1'b1;
    build_mass();
    build_step();
  end

  // Integrate on the fixed step
  always begin
    real vin_now, vin_sum, gate, inl, slope, kappa, inject, update, n0, n1, n2, n3, n4;
    #(STEP_NS);
    if (moving) begin
      step_wake();
      // A ramp rebuilds the step only every REBUILD_NS, which keeps a long wake fast.
      if (settled()) begin
        build_step();
        moving = 1'b0;
      end else if ($realtime - last_build_ns >= REBUILD_NS - 0.5 * STEP_NS) build_step();
      else wake_gains();
    end

    vin_now = (vin == vin) ? vin : 0.0;
    vin_sum = vin_last + vin_now;

    // The output stage's nonlinear part is linearized about the last step and solved
    // with the step (a rank-one update of the stored inverse), because an explicit
    // term goes unstable in the fast local loop through Cm2.
    gate = x3 > NL_GATE_MAX ? NL_GATE_MAX : (x3 < NL_GATE_MIN ? NL_GATE_MIN : x3);
    inl = -gm3_now * gate * gate *
          (NL_K2 + gate * (NL_K3 + gate * (NL_K4 + gate * (NL_K5 + gate * (NL_K6 + gate * NL_K7)))));
    if (x3 > NL_GATE_MAX || x3 < NL_GATE_MIN) slope = 0.0;
    else slope = gate * (2.0 * NL_K2 + gate * (3.0 * NL_K3 + gate * (4.0 * NL_K4 + gate * (5.0 * NL_K5 +
                 gate * (6.0 * NL_K6 + gate * 7.0 * NL_K7)))));
    kappa = 0.5 * h * gm3_now * slope;
    inject = h * inl + kappa * x3;
    n0 = p00 * x0 + p01 * x1 + p02 * x2 + p03 * x3 + p04 * x4 + qin0 * vin_sum + qos0 + qnl0 * inject;
    n1 = p10 * x0 + p11 * x1 + p12 * x2 + p13 * x3 + p14 * x4 + qin1 * vin_sum + qos1 + qnl1 * inject;
    n2 = p20 * x0 + p21 * x1 + p22 * x2 + p23 * x3 + p24 * x4 + qin2 * vin_sum + qos2 + qnl2 * inject;
    n3 = p30 * x0 + p31 * x1 + p32 * x2 + p33 * x3 + p34 * x4 + qin3 * vin_sum + qos3 + qnl3 * inject;
    n4 = p40 * x0 + p41 * x1 + p42 * x2 + p43 * x3 + p44 * x4 + qin4 * vin_sum + qos4 + qnl4 * inject;
    update = kappa * n3 / (1.0 + kappa * qnl3);
    x0 = n0 - qnl0 * update;
    x1 = n1 - qnl1 * update;
    x2 = n2 - qnl2 * update;
    x3 = n3 - qnl3 * update;
    x4 = n4 - qnl4 * update;
    vin_last = vin_now;

    vout = x4;
    vd = VOS - x0;
    iout = x4 / RLOAD + (x4 - x0) / RF;
    idd = IDD_BIAS * bias_level + IQ * floor_level + (iout > 0.0 ? iout : 0.0);
    ready_p = (floor_level >= READY_LEVEL) && (bias_level >= 1.0);
    ready_n = ready_p;
    asleep = (bias_level <= 0.0) && (floor_level <= 0.0);
  end

endmodule
