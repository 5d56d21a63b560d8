// Model sweep over band, code and mode

`timescale 1ns / 1ps

module model_tb;

    localparam integer BAND_POINTS = 31;
    localparam real START_HZ = 3.1e9;
    localparam real STOP_HZ = 10.6e9;
    localparam real MIDDLE_HZ = 6.85e9;

    real        frequency = MIDDLE_HZ;
    logic [4:0] code = 5'd0;
    logic       low_power = 1'b0;
    real        s11_db;
    real        gain_db;
    real        noise_figure_db;
    logic       replica_below;
    string      prefix;

    bedside_balun_model model (.*);

    initial begin
        #1;

        // Full mode first, then low-power mode with the lines marked lp_
        for (integer mode = 0; mode < 2; mode = mode + 1) begin
            low_power = mode;
            prefix = mode ? "lp_" : "";

            // Band at every code, on the transistor run's grid
            for (integer index = 0; index < 32; index = index + 1) begin
                for (integer point = 0; point < BAND_POINTS; point = point + 1) begin
                    code = index;
                    frequency = START_HZ + point * (STOP_HZ - START_HZ) / (BAND_POINTS - 1);
                    #1;
                    $display("%sband %0d %.6e %.4f %.4f %.4f", prefix, index, frequency, s11_db, gain_db,
                             noise_figure_db);
                end
            end

            // Middle of the band, and the comparator's decision, at every code
            frequency = MIDDLE_HZ;
            for (integer index = 0; index < 32; index = index + 1) begin
                code = index;
                #1;
                $display("%scode %0d %.4f %.4f %.4f %0d", prefix, index, gain_db, s11_db, noise_figure_db,
                         replica_below);
            end
        end
        $finish;
    end

endmodule
