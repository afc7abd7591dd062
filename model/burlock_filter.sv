// ------------------------------------------------------------------
// burlock_filter.sv  --  third-order loop filter state equations
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_filter (
    input  real  charge,
    input  logic charged,
    output real  vctrl,
    output real  zero,
    output real  vtune,
    output logic updated
);
    import burlock_files::*;

    // ------------------------------------------------------------------
    // State equations
    // ------------------------------------------------------------------
    //   C1 d(zero)/dt  = (vctrl - zero) / R2
    //   C2 d(vctrl)/dt = i - (vctrl - zero) / R2 - (vctrl - vtune) / R3
    //   C3 d(vtune)/dt = (vctrl - vtune) / R3
    //
    // The pump current is held at its mean over each step, and the step is
    // taken exactly with exp(A h), so the filter's own error does not grow
    // with the step. The state x is (zero, vctrl, vtune).
    real step_matrix [0:8];
    real step_input  [0:2];
    real taken = 0.0;
    real step;

    task automatic discretize(real r2, real c1, real c2, real r3, real c3, real h);
        real system [0:15];
        real power  [0:15];
        real total  [0:15];
        real next   [0:15];
        real norm;
        int  squarings;

        // Augmented matrix [A b; 0 0] times h
        for (int k = 0; k < 16; k++)
            system[k] = 0.0;
        system[0 * 4 + 0] = -1 / (r2 * c1);
        system[0 * 4 + 1] =  1 / (r2 * c1);
        system[1 * 4 + 0] =  1 / (r2 * c2);
        system[1 * 4 + 1] = -1 / (r2 * c2) - 1 / (r3 * c2);
        system[1 * 4 + 2] =  1 / (r3 * c2);
        system[1 * 4 + 3] =  1 / c2;
        system[2 * 4 + 1] =  1 / (r3 * c3);
        system[2 * 4 + 2] = -1 / (r3 * c3);

        norm = 0.0;
        for (int k = 0; k < 12; k++)
            norm = norm + (system[k] < 0 ? -system[k] : system[k]) * h;
        squarings = 0;
        while (norm > 0.1) begin
            norm = norm / 2;
            squarings++;
        end
        for (int k = 0; k < 16; k++)
            system[k] = system[k] * h / (2.0 ** squarings);

        // Taylor series, then squaring
        for (int k = 0; k < 16; k++) begin
            total[k] = (k % 5 == 0) ? 1.0 : 0.0;
            power[k] = total[k];
        end
        for (int order = 1; order <= 16; order++) begin
            for (int row = 0; row < 4; row++)
                for (int column = 0; column < 4; column++) begin
                    next[row * 4 + column] = 0.0;
                    for (int k = 0; k < 4; k++)
                        next[row * 4 + column] += power[row * 4 + k] * system[k * 4 + column];
                end
            for (int k = 0; k < 16; k++) begin
                power[k]  = next[k] / order;
                total[k] += power[k];
            end
        end
        repeat (squarings) begin
            for (int row = 0; row < 4; row++)
                for (int column = 0; column < 4; column++) begin
                    next[row * 4 + column] = 0.0;
                    for (int k = 0; k < 4; k++)
                        next[row * 4 + column] += total[row * 4 + k] * total[k * 4 + column];
                end
            for (int k = 0; k < 16; k++)
                total[k] = next[k];
        end

        for (int row = 0; row < 3; row++) begin
            for (int column = 0; column < 3; column++)
                step_matrix[row * 3 + column] = total[row * 4 + column];
            step_input[row] = total[row * 4 + 3];
        end
    endtask

    // ------------------------------------------------------------------
    // Start
    // ------------------------------------------------------------------
    // All three nodes start at +start_v (the hold level unless given), and
    // +ctrl_v, +zero_v and +tune_v preset single nodes.
    initial begin : start
        real level;
        step = step_s();
        discretize(parameter_value("r2_ohm"), parameter_value("c1_f"), parameter_value("c2_f"),
                   parameter_value("r3_ohm"), parameter_value("c3_f"), step);
        level   = option("start_v", parameter_value("hold_v"));
        vctrl   = option("ctrl_v", level);
        zero    = option("zero_v", level);
        vtune   = option("tune_v", level);
        updated = 0;
    end

    // ------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------
    always @(charged) begin : advance
        real mean, state [0:2];
        mean  = (charge - taken) / step;
        taken = charge;
        state[0] = zero;
        state[1] = vctrl;
        state[2] = vtune;
        zero  = step_matrix[0] * state[0] + step_matrix[1] * state[1] + step_matrix[2] * state[2] + step_input[0] * mean;
        vctrl = step_matrix[3] * state[0] + step_matrix[4] * state[1] + step_matrix[5] * state[2] + step_input[1] * mean;
        vtune = step_matrix[6] * state[0] + step_matrix[7] * state[1] + step_matrix[8] * state[2] + step_input[2] * mean;
        updated = !updated;
    end

endmodule
