// OPHAB real-number model

module ophab (
    input  logic step,
    input  real  dt,

    // stage pins
    input  logic p1,
    input  logic p2,
    input  logic mode,
    input  logic pd,
    input  real  vid,
    output real  vo,

    // network and corner
    input  real  cs,
    input  real  cf,
    input  real  vos,
    input  real  t_wake,

    // start of amplification
    input  real  t_clock,

    // OTA, fast mode
    input  real  beta_fast,
    input  real  gbw_fast,
    input  real  p2_fast,
    input  real  slew_fast,
    input  real  ginv0_fast,
    input  real  ginv1_fast,
    input  real  ginv2_fast,

    // OTA, low-power mode
    input  real  beta_lp,
    input  real  gbw_lp,
    input  real  p2_lp,
    input  real  slew_lp,
    input  real  ginv0_lp,
    input  real  ginv1_lp,
    input  real  ginv2_lp
);

    // Differential states (volts): vs the sampled input, y the integrator, vo the output
    //
    // p1:  vs = vid (tracked, held from p1's fall), y = 0, vo = 0
    // p2:  e       = beta * ((cs/cf) * (vs + vos) - vo)
    //      1/A(vo) = ginv0 + ginv1*vo + ginv2*vo^2
    //      dy/dt   = 2*pi*gbw * (e - y/A(vo)),  limited to |dy/dt| <= slew
    //      dvo/dt  = 2*pi*p2 * (y - vo)
    // pd:  y = 0, vo = 0, and the OTA stays off for t_wake after pd falls
    //
    // The OTA starts to integrate t_clock after p2 rises at the pin. The delay stands for
    // the clock generator, the turn-on of the bottom-plate switch and the first stage,
    // which start the transistors' slewing later than a two-pole amplifier would.
    //
    // y takes forward Euler steps and vo the exact response of its pole to the new y.
    // The harness steps at 10 ps, under 1 % of 1/(2*pi*p2) and of 1/(2*pi*beta*gbw), which
    // moves the settling error by about 0.3 % of itself against a 1 ps step.

    localparam real PI = 3.14159265358979323846;

    real vs, y, vo_state, waking, since_p2;
    logic low_power, p1_last, p2_last, synced;

    real beta, gbw, pole, slew, ginv0, ginv1, ginv2;

    assign vo = vo_state;

    // Start awake and reset, with the mode taken at the first step
    initial begin
        vs = 0.0;
        y = 0.0;
        vo_state = 0.0;
        waking = 0.0;
        low_power = 1'b0;
        p1_last = 1'b0;
        p2_last = 1'b0;
        synced = 1'b0;
        since_p2 = 0.0;
    end

    // Select the mode's parameter set
    always_comb begin
        beta  = low_power ? beta_lp  : beta_fast;
        gbw   = low_power ? gbw_lp   : gbw_fast;
        pole  = low_power ? p2_lp    : p2_fast;
        slew  = low_power ? slew_lp  : slew_fast;
        ginv0 = low_power ? ginv0_lp : ginv0_fast;
        ginv1 = low_power ? ginv1_lp : ginv1_fast;
        ginv2 = low_power ? ginv2_lp : ginv2_fast;
    end

    always_ff @(posedge step) begin
        p1_last <= p1;
        p2_last <= p2;
        since_p2 <= (p2 && p2_last) ? since_p2 + dt : 0.0;

        // Take the mode pin as p1 rises, as the synchroniser does, and from the first step
        if (!synced || (p1 && !p1_last)) begin
            low_power <= !mode;
            synced <= 1'b1;
        end

        // Track the input through p1
        if (p1)
            vs <= vid;

        // Hold at zero asleep, reset in p1, integrate in p2 once awake
        if (pd) begin
            y <= 0.0;
            vo_state <= 0.0;
            waking <= t_wake;
        end else if (p1) begin
            y <= 0.0;
            vo_state <= 0.0;
            waking <= waking - dt;
        end else if (p2 && since_p2 + dt > t_clock && waking <= 0.0) begin
            automatic real error = beta * ((cs / cf) * (vs + vos) - vo_state);
            automatic real inverse_gain = ginv0 + ginv1 * vo_state + ginv2 * vo_state * vo_state;
            automatic real rate = 2.0 * PI * gbw * (error - y * inverse_gain);
            automatic real y_next;

            // Limit the slew, then let the output pole follow
            if (rate > slew)
                rate = slew;
            else if (rate < -slew)
                rate = -slew;
            y_next = y + rate * dt;
            y <= y_next;
            vo_state <= y_next + (vo_state - y_next) * $exp(-2.0 * PI * pole * dt);
        end else begin
            waking <= waking - dt;
        end
    end

endmodule
