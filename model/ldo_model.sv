// ldo_model: real-number model of the regulator
`timescale 1ns / 1ps

module ldo_model #(
    // Defaults from the model bench at tt, extracted core with the other blocks as schematics:
    // signoff sim signoff/ldo.toml model --corner tt -j 1 --out build/scratch/model

    // Tap ratio R_below/R_total at code 0 and code 31, TRIM_HALF low (divider deck, schematic divider)
    parameter real BETA_CODE0 = 0.687413,
    parameter real BETA_CODE31 = 0.647163,
    // Divider current at 1.8 V and code 10000 (divider deck)
    parameter real BLEED = 19.83e-6,

    // Dropout at 10 uA, 200 uA and 2 mA (dropout deck)
    parameter real DROPOUT_10U = 1.245e-3,
    parameter real DROPOUT_200U = 9.214e-3,
    parameter real DROPOUT_2M = 83.85e-3,

    // Integrator bandwidth beta Gm / (2 pi Cm) and output pole at the three loads, fitted to the
    // loop gain's f_u and phase margin (regulator deck)
    parameter real FU_10U = 391.4e3,
    parameter real FU_200U = 681.1e3,
    parameter real FU_2M = 3.565e6,
    parameter real P2_10U = 346.9e3,
    parameter real P2_200U = 1.131e6,
    parameter real P2_2M = 2.184e6,

    // Pass gate at rest at 10 uA, and the supply of that run (regulator deck)
    parameter real GATE_10U = 2.7158,
    parameter real GATE_VIN = 3.3,

    // PSR at 2 mA (regulator deck)
    parameter real PSR_10K_DB = 63.34,
    parameter real PSR_100K_DB = 38.87,
    parameter real PSR_1MEG_DB = 11.23,

    // Detector's extra tail current per V/s of VOUT fall, and its lag (detector deck)
    parameter real PULLDOWN_GAIN = 15.92e-12,
    parameter real PULLDOWN_TAU = 631.0e-9,

    // Output capacitance (divider deck, the output capacitor alone)
    parameter real COUT = 201.35e-12,

    // Power-down and current limit, from the model bench's runs of the powerdown and short
    // benches at tt, 10 uA (same command as above, after the bias start-up capacitor was removed
    // and before HOLD had its capacitor to VIN; the CI run on 08dd0e9 gives 8.263 us, 37.60 nA
    // and 6.679 mA)
    // Wake-up from PD falling to VOUT within 1% of its set point (powerdown bench)
    parameter real WAKE_TIME = 8.194e-6,
    // VIN current in power-down (powerdown bench)
    parameter real PD_CURRENT = 37.59e-9,
    // Pass current with VOUT shorted through 1 Ohm (short bench, settled current)
    parameter real CURRENT_LIMIT = 6.679e-3,
    // Minimum load xrmin of ldo_pass, which discharges VOUT with the divider: design value
    parameter real MINIMUM_LOAD = 115.0e3,

    // Design sizes of the core, not from a run
    parameter real CM = 5.0e-12,
    parameter real RZ = 15.0e3,
    parameter real MIRROR = 2.0,
    // Linear range 2 n U_T of the weak-inversion pair, n of 1.3 at 27 C
    parameter real V_LIN = 67.2e-3,

    // Loads of the three parameter sets
    parameter real LOAD_LOW = 10.0e-6,
    parameter real LOAD_MID = 200.0e-6,
    parameter real LOAD_HIGH = 2.0e-3,

    // Time constant that separates supply ripple from the settled supply
    parameter real SUPPLY_TAU = 1.0e-3,

    // Update period in ns, and Euler steps within it
    parameter real STEP_NS = 10.0,
    parameter integer SUBSTEPS = 10
) (
    input  real        vin,      // V
    input  real        vref,     // V, 1.2 nominal
    input  real        vtrim,    // V, 1.8 nominal
    input  real        iload,    // A
    input  logic [4:0] trim,
    input  logic       trim_half,
    input  logic       cmp_clk,
    input  logic       pd,
    output real        vout,     // V
    output real        iin,      // A
    output logic       cmp
);

    localparam real PI = 3.14159265358979;
    localparam real DT = STEP_NS * 1.0e-9 / SUBSTEPS;
    localparam integer DEFAULT_CODE = 16;
    localparam integer TABLE_SIZE = 1000;
    localparam real TABLE_STEP = 5.0e-3;
    localparam real TABLE_BELOW = 1.0;

    // Loop state: Miller capacitor voltage, pass current, detector tail current
    real cm_voltage;
    real pass_current;
    real detector_tail;
    real vout_previous;
    real limit_source_gate;
    bit waking = 0;

    // Pass device: ln(I) on a grid of VSG
    real log_current [0:TABLE_SIZE - 1];
    real table_start;
    real supply_coupling;
    real supply_settled;
    bit started = 0;

    // Interpolate in log(current) between the three loads, ends held
    function automatic real by_current(input real current, input real at_low, input real at_mid,
                                       input real at_high, input real offset);
        real x, x_low, x_mid, x_high;
        x = $ln((current > 1.0e-9 ? current : 1.0e-9) + offset);
        x_low = $ln(LOAD_LOW + offset);
        x_mid = $ln(LOAD_MID + offset);
        x_high = $ln(LOAD_HIGH + offset);
        if (x <= x_low) return at_low;
        if (x >= x_high) return at_high;
        if (x <= x_mid) return at_low + (at_mid - at_low) * (x - x_low) / (x_mid - x_low);
        return at_mid + (at_high - at_mid) * (x - x_mid) / (x_high - x_mid);
    endfunction

    // Divider: beta(code, half), TRIM_HALF takes the tap half a step lower in VOUT
    function automatic real beta_of(input logic [4:0] code, input logic half);
        real position;
        position = $isunknown(code) ? DEFAULT_CODE : code;
        if (half === 1'b1) position = position - 0.5;
        return BETA_CODE0 + (BETA_CODE31 - BETA_CODE0) * position / 31.0;
    endfunction

    // Loop: Gm = 2 pi f_u Cm / beta, gm_p = 2 pi p2 Cout, both following the pass current
    function automatic real amplifier_gm(input real current, input real beta);
        return 2.0 * PI * by_current(current, FU_10U, FU_200U, FU_2M, BLEED) * CM / beta;
    endfunction

    function automatic real pass_gm(input real current);
        return 2.0 * PI * by_current(current, P2_10U, P2_200U, P2_2M, BLEED) * COUT;
    endfunction

    // Pass device below the lightest load: gm_p / I held, an exponential characteristic
    // Above the heaviest load gm_p rises as the square root of I, a square-law characteristic,
    // so that the pass device can reach the current limit.
    function automatic real pass_gm_per_current(input real current);
        if (current < LOAD_LOW + BLEED) return pass_gm(LOAD_LOW + BLEED) / (LOAD_LOW + BLEED);
        if (current > LOAD_HIGH + BLEED)
            return pass_gm(LOAD_HIGH + BLEED) / $sqrt(current * (LOAD_HIGH + BLEED));
        return pass_gm(current) / current;
    endfunction

    // Pass device: ln(I) at VSG, interpolated in the table, ends held
    function automatic real pass_of(input real source_gate);
        real position;
        integer index;
        position = (source_gate - table_start) / TABLE_STEP;
        if (position <= 0.0) return $exp(log_current[0]);
        if (position >= TABLE_SIZE - 1) return $exp(log_current[TABLE_SIZE - 1]);
        index = $rtoi($floor(position));
        return $exp(log_current[index] + (position - index) * (log_current[index + 1] - log_current[index]));
    endfunction

    // Pass device: VSG that carries a current, the inverse of pass_of
    function automatic real source_gate_of(input real current);
        real target;
        integer index;
        target = $ln(current);
        if (target <= log_current[0]) return table_start;
        for (index = 0; index < TABLE_SIZE - 1; index = index + 1)
            if (target <= log_current[index + 1])
                return table_start + TABLE_STEP * (index + (target - log_current[index])
                                                   / (log_current[index + 1] - log_current[index]));
        return table_start + TABLE_STEP * (TABLE_SIZE - 1);
    endfunction

    // Pass device: integrate d(ln I) = (gm_p / I) dVSG from the operating point at 10 uA, so that
    // the characteristic has the fitted gm_p at every load
    initial begin : characteristic
        real current, slope;
        integer index, anchor;
        anchor = $rtoi(TABLE_BELOW / TABLE_STEP);
        table_start = GATE_VIN - GATE_10U - TABLE_BELOW;
        log_current[anchor] = $ln(LOAD_LOW + BLEED);
        for (index = anchor + 1; index < TABLE_SIZE; index = index + 1) begin
            current = $exp(log_current[index - 1]);
            slope = pass_gm_per_current(current * $exp(0.5 * TABLE_STEP * pass_gm_per_current(current)));
            log_current[index] = log_current[index - 1] + slope * TABLE_STEP;
        end
        for (index = anchor - 1; index >= 0; index = index - 1)
            log_current[index] = log_current[index + 1] - pass_gm_per_current($exp(log_current[index + 1])) * TABLE_STEP;
    end

    // Supply path: |VOUT/VIN| = gm_p k / |jwCout + gm_p + Gm beta (gm_p R_Z - 1) + Gm beta gm_p/(jwCm)|
    function automatic real supply_gain(input real frequency, input real gm, input real gm_pass,
                                        input real beta);
        real omega, real_part, imaginary_part;
        omega = 2.0 * PI * frequency;
        real_part = gm_pass + gm * beta * (gm_pass * RZ - 1.0);
        imaginary_part = omega * COUT - gm * beta * gm_pass / (omega * CM);
        return gm_pass / $sqrt(real_part * real_part + imaginary_part * imaginary_part);
    endfunction

    // PSR: the coupling k of supply ripple into the pass device's VSG, so that the loop's supply
    // gain at 2 mA meets the three PSR figures on average in dB
    initial begin : coupling
        real beta, gm, gm_pass, sum;
        beta = beta_of(DEFAULT_CODE, 1'b0);
        gm = amplifier_gm(LOAD_HIGH + BLEED, beta);
        gm_pass = pass_gm(LOAD_HIGH + BLEED);
        sum = $log10($pow(10.0, -PSR_10K_DB / 20.0) / supply_gain(10.0e3, gm, gm_pass, beta))
            + $log10($pow(10.0, -PSR_100K_DB / 20.0) / supply_gain(100.0e3, gm, gm_pass, beta))
            + $log10($pow(10.0, -PSR_1MEG_DB / 20.0) / supply_gain(1.0e6, gm, gm_pass, beta));
        supply_coupling = $pow(10.0, sum / 3.0);
    end

    // Power down only on a high PD
    // An unknown PD stands for VDD_DIG absent, which runs the regulator.
    logic asleep;
    assign asleep = pd === 1'b1;

    // Comparator: sample VOUT > VTRIM on the rising clock edge and hold
    // In power-down the comparator loses its supply with VOUT and its output reads high, as the
    // transistors' does with VOUT at 0 V. It reads high until the first clock after PD falls.
    initial cmp = 1'b0;
    always @(posedge cmp_clk or posedge asleep) cmp <= asleep ? 1'b1 : (vout > vtrim);

    // Settle the loop at the set point, the gate where the pass device carries the present load
    task automatic settle(input real target, input real limit, input real load);
        real gate;
        vout = target < limit ? target : limit;
        vout_previous = vout;
        pass_current = load + BLEED * vout / 1.8;
        gate = vin - source_gate_of(pass_current);
        cm_voltage = gate - vout;
        detector_tail = 0.0;
    endtask

    // Advance the loop
    always #(STEP_NS) begin : advance
        real beta, target, limit, gm, error, amplifier, gate, source_gate, slew;
        real load;
        integer step;
        load = iload > 0.0 ? iload : 0.0;
        beta = beta_of(trim, trim_half);

        // Set point VOUT = VREF / beta
        target = vref / beta;

        // Dropout: VOUT at most VIN less the dropout at the present load
        limit = vin - by_current(load, DROPOUT_10U, DROPOUT_200U, DROPOUT_2M, 0.0);

        // Start settled at the set point, or discharged in power-down
        if (!started) begin
            settle(target, limit, load);
            if (asleep) begin
                vout = 0.0;
                vout_previous = 0.0;
            end
            supply_settled = vin;
            limit_source_gate = source_gate_of(CURRENT_LIMIT);
            started = 1;
        end

        for (step = 0; step < SUBSTEPS; step = step + 1) begin
            supply_settled = supply_settled + (vin - supply_settled) * DT / SUPPLY_TAU;

            // Power-down: pass off, VOUT drained by the load, the divider and the minimum load
            if (asleep) begin
                pass_current = 0.0;
                detector_tail = 0.0;
                cm_voltage = vin - vout;
                vout = vout - (load + BLEED * vout / 1.8 + vout / MINIMUM_LOAD) * DT / COUT;
                if (vout < 0.0) vout = 0.0;
                vout_previous = vout;
                iin = PD_CURRENT;
                waking = 1;
                continue;
            end

            // Wake-up: VOUT rises at VOUT_set / WAKE_TIME, then the loop takes over settled
            if (waking) begin
                slew = target / WAKE_TIME;
                if (vout + slew * DT >= (target < limit ? target : limit)) begin
                    settle(target, limit, load);
                    waking = 0;
                end else begin
                    vout = vout + slew * DT;
                    vout_previous = vout;
                    pass_current = COUT * slew + load + BLEED * vout / 1.8;
                end
                iin = pass_current;
                continue;
            end

            gm = amplifier_gm(pass_current, beta);

            // Pull-down: the detector's tail current follows the fall rate with a lag
            slew = (vout_previous - vout) / DT;
            if (slew < 0.0) slew = 0.0;
            detector_tail = detector_tail + (PULLDOWN_GAIN * slew - detector_tail) * DT / PULLDOWN_TAU;
            vout_previous = vout;

            // Amplifier: weak-inversion pair, i = (Gm V_lin + K I_pd) tanh(beta (VOUT - target) / V_lin)
            error = beta * (vout - target);
            amplifier = (gm * V_LIN + MIRROR * detector_tail) * $tanh(error / V_LIN);

            // Miller network: Cm dVcm/dt = i, gate = VOUT + Vcm + R_Z i
            cm_voltage = cm_voltage + amplifier * DT / CM;
            gate = vout + cm_voltage + RZ * amplifier;

            // Hold the gate between VSS and VIN, where the amplifier's output saturates
            if (gate > vin || gate < 0.0) begin
                gate = gate > vin ? vin : 0.0;
                cm_voltage = gate - vout;
                amplifier = 0.0;
            end

            // Supply: VIN less its ripple, which reaches VSG times k
            source_gate = vin - gate + (supply_coupling - 1.0) * (vin - supply_settled);

            // Current limit: hold the gate where the pass device carries the limit
            if (source_gate > limit_source_gate) begin
                gate = gate + source_gate - limit_source_gate;
                source_gate = limit_source_gate;
                cm_voltage = gate - vout;
                amplifier = 0.0;
            end

            // Pass device: I = I(VSG)
            pass_current = pass_of(source_gate);

            // Output node: Cout dVOUT/dt = I_pass + i - I_load - I_divider
            vout = vout + (pass_current + amplifier - load - BLEED * vout / 1.8) * DT / COUT;
            if (vout < 0.0) vout = 0.0;

            // Hold the output at the dropout limit, where the pass device leaves saturation
            if (vout > limit) vout = limit;

            iin = pass_current;
        end
    end

endmodule
