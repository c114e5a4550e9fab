`timescale 1ns/1ps

// Split array as charge on its floating nodes: TOP, TOPL and the far plates of the
// unselected trim units. While SAMPLE is high TOP follows the sampler, TOPL is held at
// VCM and the unselected trim plates are precharged to VCM. When SAMPLE falls the
// charge on every floating node is kept, and each later plate move is solved for the
// node voltages that keep it. The sampler gives the levels that TOP and TOPL hold once
// it has opened and the preamplifier input has joined TOP. TOP then carries device
// charge that is not linear in its voltage (qdev: sampler, input switch, preamplifier).
// held rises once the charge of an opening is kept, and falls when SAMPLE rises.
module cdac_model (
    input  logic       sample,
    input  real        top_drive,
    input  real        topl_drive,
    input  real        vcm,
    input  real        b9, b8, b7, b6, b5, b4, b3, b2, b1, b0, bh,
    input  logic [3:0] trim,
    input  int         column,
    output real        top,
    output real        topl,
    output logic       held
);

    localparam int COLUMNS  = 256;
    localparam int FLOATING = 6;   // TOP, TOPL, T3, T2, T1, T0
    localparam int DRIVEN   = 12;  // B9 .. B0, BH, ground
    localparam int TABLE    = 512;

    real cff [COLUMNS][FLOATING][FLOATING];
    real cfd [COLUMNS][FLOATING][DRIVEN];

    // device charge on TOP against its voltage
    real qdev [TABLE];
    int  qdev_points;
    real qdev_start;
    real qdev_step;
    real qdev_slope;

    real frozen [FLOATING];
    real last   [FLOATING];
    int  holds;

    // linear between table points, the slope kept for Newton
    function automatic real device_charge(real volts_top);
        real position;
        int  i;
        if (qdev_points < 2) begin
            qdev_slope = 0.0;
            return 0.0;
        end
        position = (volts_top - qdev_start) / qdev_step;
        i = int'($floor(position));
        if (i < 0) i = 0;
        if (i > qdev_points - 2) i = qdev_points - 2;
        qdev_slope = (qdev[i + 1] - qdev[i]) / qdev_step;
        return qdev[i] + qdev_slope * (volts_top - qdev_start - i * qdev_step);
    endfunction

    function automatic bit selected(int node);
        return node >= 2 && trim[5 - node];
    endfunction

    // each node's whole capacitance, summed once when the values are read
    real ctotal [COLUMNS][FLOATING];

    function automatic real node_capacitance(int node);
        return ctotal[column][node];
    endfunction

    // working node voltages and plate levels
    real v [FLOATING];
    real u [DRIVEN];

    function automatic real node_charge(int node);
        real q;
        q = 0.0;
        for (int m = 0; m < FLOATING; m++)
            if (m != node)
                q += cff[column][node][m] * (v[node] - v[m]);
        for (int d = 0; d < DRIVEN; d++)
            q += cfd[column][node][d] * (v[node] - u[d]);
        if (node == 0)
            q += device_charge(v[0]);
        return q;
    endfunction

    task automatic read_plates();
        u[0] = b9; u[1] = b8; u[2] = b7; u[3] = b6; u[4] = b5;
        u[5] = b4; u[6] = b3; u[7] = b2; u[8] = b1; u[9] = b0;
        u[10] = bh;
        u[11] = 0.0;
    endtask

    // sampling: every floating node is driven
    task automatic track();
        v[0] = top_drive;
        v[1] = topl_drive;
        for (int n = 2; n < FLOATING; n++)
            v[n] = selected(n) ? 0.0 : vcm;
    endtask

    // hold: Newton on the charge of the free nodes, from the last solution
    real jac [FLOATING][FLOATING];
    real res [FLOATING];
    int  free_nodes [FLOATING];

    task automatic hold_charge();
        real pivot, factor, step;
        int  count, n, m;
        count = 0;
        for (int k = 0; k < FLOATING; k++)
            if (selected(k))
                v[k] = 0.0;
            else if (node_capacitance(k) == 0.0)
                continue;
            else begin
                free_nodes[count] = k;
                count++;
            end

        for (int iteration = 0; iteration < 30; iteration++) begin
            for (int i = 0; i < count; i++) begin
                n = free_nodes[i];
                res[i] = frozen[n] - node_charge(n);
                for (int j = 0; j < count; j++) begin
                    m = free_nodes[j];
                    if (m == n) begin
                        jac[i][j] = node_capacitance(n);
                        if (n == 0) begin
                            void'(device_charge(v[0]));
                            jac[i][j] += qdev_slope;
                        end
                    end else
                        jac[i][j] = -cff[column][n][m];
                end
            end

            // gaussian elimination, the matrix is diagonally dominant
            for (int i = 0; i < count; i++) begin
                pivot = jac[i][i];
                for (int r = i + 1; r < count; r++) begin
                    factor = jac[r][i] / pivot;
                    for (int c = i; c < count; c++)
                        jac[r][c] -= factor * jac[i][c];
                    res[r] -= factor * res[i];
                end
            end
            step = 0.0;
            for (int i = count - 1; i >= 0; i--) begin
                for (int c = i + 1; c < count; c++)
                    res[i] -= jac[i][c] * res[c];
                res[i] = res[i] / jac[i][i];
                v[free_nodes[i]] += res[i];
                if (res[i] > step) step = res[i];
                if (-res[i] > step) step = -res[i];
            end
            if (step < 1e-9)
                break;
        end
    endtask

    initial begin
        string dir;
        int fd, columns, count;
        real unit, value;
        unit = 1e-15;
        for (int c = 0; c < COLUMNS; c++) begin
            for (int n = 0; n < FLOATING; n++) begin
                for (int m = 0; m < FLOATING; m++) cff[c][n][m] = 0.0;
                for (int d = 0; d < DRIVEN; d++) cfd[c][n][d] = 0.0;
            end
            // ideal 5+5 split with an exact bridge, the half unit and no trim
            for (int b = 0; b < 5; b++) begin
                cfd[c][0][b]     = unit * (16 >> b);
                cfd[c][1][b + 5] = unit * (16 >> b);
            end
            cfd[c][1][10] = unit / 2.0;
            cfd[c][1][11] = unit / 2.0;
            cff[c][0][1]  = unit * 32.0 / 31.0;
            cff[c][1][0]  = unit * 32.0 / 31.0;
        end
        qdev_points = 0;
        qdev_start  = 0.0;
        qdev_step   = 1.0;

        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/cdac.txt"}, "r");
            if (fd == 0) $fatal(1, "cdac_model: no %s/cdac.txt", dir);
            count = $fscanf(fd, "%d %d %f %f", columns, qdev_points, qdev_start, qdev_step);
            if (count != 4 || columns < 1 || columns > COLUMNS || qdev_points > TABLE)
                $fatal(1, "cdac_model: bad header in cdac.txt");
            for (int i = 0; i < qdev_points; i++) begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "cdac_model: cdac.txt ends in the device charge table");
                qdev[i] = value;
            end
            for (int c = 0; c < columns; c++) begin
                for (int n = 0; n < FLOATING; n++)
                    for (int m = 0; m < FLOATING; m++) begin
                        if ($fscanf(fd, "%f", value) != 1)
                            $fatal(1, "cdac_model: cdac.txt ends in column %0d", c);
                        cff[c][n][m] = value;
                    end
                for (int n = 0; n < FLOATING; n++)
                    for (int d = 0; d < DRIVEN; d++) begin
                        if ($fscanf(fd, "%f", value) != 1)
                            $fatal(1, "cdac_model: cdac.txt ends in column %0d", c);
                        cfd[c][n][d] = value;
                    end
            end
            for (int c = columns; c < COLUMNS; c++)
                for (int n = 0; n < FLOATING; n++) begin
                    for (int m = 0; m < FLOATING; m++) cff[c][n][m] = cff[c % columns][n][m];
                    for (int d = 0; d < DRIVEN; d++) cfd[c][n][d] = cfd[c % columns][n][d];
                end
            $fclose(fd);
        end
        for (int c = 0; c < COLUMNS; c++)
            for (int n = 0; n < FLOATING; n++) begin
                ctotal[c][n] = 0.0;
                for (int m = 0; m < FLOATING; m++)
                    if (m != n) ctotal[c][n] += cff[c][n][m];
                for (int d = 0; d < DRIVEN; d++)
                    ctotal[c][n] += cfd[c][n][d];
            end
        for (int n = 0; n < FLOATING; n++) begin
            frozen[n] = 0.0;
            last[n]   = 0.9;
        end
        holds = 0;
    end

    // charge kept at the sampler's opening
    always @(posedge sample or negedge sample) begin
        if (sample)
            held = 1'b0;
        else begin
            track();
            read_plates();
            for (int n = 0; n < FLOATING; n++) begin
                frozen[n] = node_charge(n);
                last[n]   = v[n];
            end
            holds++;
            held = 1'b1;
        end
    end

    // the solve reads its inputs inside tasks, so the list is written out
    always @(sample or top_drive or topl_drive or vcm or b9 or b8 or b7 or b6 or b5 or b4
             or b3 or b2 or b1 or b0 or bh or trim or column or holds) begin
        // Newton starts from the last solution, which is never more than a plate step away
        for (int n = 0; n < FLOATING; n++)
            v[n] = last[n];
        read_plates();
        if (sample)
            track();
        else begin
            hold_charge();
            for (int n = 0; n < FLOATING; n++)
                last[n] = v[n];
        end
        top  = v[0];
        topl = v[1];
    end

endmodule
