`timescale 1ns / 1ps
// Real-number model of the analog loop

module column_model (
    input  logic       CLK,
    input  logic       RST_INT,  // from column_seq (rtl/column_seq.sv): Ci1 and Ci2 shorted
    input  logic       ROT,      // the frame's mode, held through the frame by the bench: element rotation
    input  real        U,        // differential input (V)
    output logic       D0,
    output logic       D1,
    output logic       D2,
    output logic [2:0] R         // the model's own one-hot pointer, R[0] = (p == 0), as column_seq's R0..R2
);
    // ---- parameters, ideal defaults; each one's source at a corner: column/model.py ----
    // The defaults give the ideal loop, bit for bit with column/decimate.py; +params=FILE
    // replaces them with block-run figures of one corner.
    real c1 = 1.0, c2 = 3.0 / 7.0;      // Cs1/Ci1, Cs2/Ci2 (column/gains.toml, drawn units)
    real k1 = 2.0, k2 = 2.0, b = 1.0;   // summer gains (column/gains.toml)
    real span = 0.9;                    // VREFP - VREFN (V), the benches' references
    real a1 = 1.0e300, a2 = 1.0e300;    // OTA DC gains in the loop, V/V (ota1_loop, ota2_loop a0_db)
    real tau1 = 0.0, tau2 = 0.0;        // closed-loop time constants, ns (ota*_loop tau_ns)
    real sr1 = 0.0, sr2 = 0.0;          // slew limits, V/ns, 0 = none (sr1: settle bench)
    real tw = 36.0;                     // settling window, ns (settle bench, less its dead time)
    real xmax1 = 1.0e300, xmax2 = 1.0e300;  // integrator swing, V differential (clip)
    real e0 = 0.0, e1 = 0.0, e2 = 0.0;  // DAC unit errors of the first DAC, relative
    real o0 = 0.0, o1 = 0.0, o2 = 0.0;  // comparator threshold shifts, V referred to y
    real nw_rms = 0.0;                  // white noise per cycle referred to u, V rms (noise bench)
    real nf_rms = 0.0;                  // flicker as an offset a frame referred to u, V rms
    integer seed = 1;                   // fixed seed of the noise draws

    // ---- state; peak_x1/peak_x2 are the largest |x| seen (read by the benches) ----
    real x1 = 0.0, x2 = 0.0, y, v, x1_t, x2_t, q1, e_mean, nf = 0.0, nw;
    real peak_x1 = 0.0, peak_x2 = 0.0;
    integer code;
    integer p = 0;                      // rotation pointer: unit j takes d_((j - p) mod 3)
    logic u0, u1, u2;                   // the first DAC's units: 1 = to VREFP

    initial begin
        D0 = 1'b0; D1 = 1'b0; D2 = 1'b0;
        R = 3'b001;
        load_params();
    end

    // standard normal draw (Box-Muller) from the module's fixed seed
    function automatic real gauss();
        real r1, r2;
        r1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;   // (0, 1]
        r2 = ($unsigned($random(seed)) + 0.0) / 4294967296.0;   // [0, 1)
        return $sqrt(-2.0 * $ln(r1)) * $cos(2.0 * 3.14159265358979 * r2);
    endfunction

    // x moved towards x + d within the window tw
    // The integrating OTA's loop is one pole, tau = 1/(2*pi*UGF of its loop gain), behind a slew
    // limit sr. A step d slews at sr while |error| > sr*tau, for t_s = (|d| - sr*tau)/sr, then
    // decays as exp(-t/tau). The error left at the end of tw is
    //   |d| <= sr*tau:  d*exp(-tw/tau)
    //   t_s <  tw:      sign(d)*sr*tau*exp(-(tw - t_s)/tau)
    //   t_s >= tw:      d - sign(d)*sr*tw                  (still slewing)
    // The charge that has not moved by then is lost with Cs's top plate in the next phi1, so the
    // error stays in x. sr = 0 stands for no slew limit, tau = 0 for complete settling.
    function automatic real settle(real x, real d, real tau, real sr);
        real ad, sgn, ts;
        if (tau <= 0.0) return x + d;
        ad = (d < 0.0) ? -d : d;
        sgn = (d < 0.0) ? -1.0 : 1.0;
        if (sr <= 0.0 || ad <= sr * tau) return x + d - d * $exp(-tw / tau);
        ts = (ad - sr * tau) / sr;
        if (ts >= tw) return x + sgn * sr * tw;
        return x + d - sgn * sr * tau * $exp(-(tw - ts) / tau);
    endfunction

    function automatic real clip(real x, real lim);
        return (x > lim) ? lim : ((x < -lim) ? -lim : x);
    endfunction

    always @(posedge CLK) begin
        // A mode that is neither low nor high (a bench that leaves ROT open: Z) selects nothing
        if (ROT !== 1'b0 && ROT !== 1'b1)
            $fatal(1, "column_model: ROT is %b at a CLK rise; drive it 0 or 1", ROT);

        // Element rotation (architecture.md section 9). The decisions D steer the phi2 that ends at
        // this rise, and the pointer p that steers that phi2 is the one the previous rise left
        // (column_seq updates R at the rise that registers the previous code). Unit j takes
        // d_((j - p) mod 3): with d a thermometer of k ones, units p .. p+k-1 (mod 3) go to VREFP.
        // p = 0 gives u = D, the unrotated DAC.
        case (p)
            0:       begin u0 = D0; u1 = D1; u2 = D2; end
            1:       begin u0 = D2; u1 = D0; u2 = D1; end
            default: begin u0 = D1; u1 = D2; u2 = D0; end
        endcase

        // DAC level: each unit moves (span/3)*(1 + e_j) towards its reference; e_j belongs to
        // unit j (its capacitor), whichever decision drives it. CODE = popcount(d) = popcount(u).
        code = int'(D0) + int'(D1) + int'(D2);  // int: a 1-bit sum would wrap
        v = span * (2.0 * code - 3.0) / 3.0
            + (span / 3.0) * (e0 * (2.0 * u0 - 1.0) + e1 * (2.0 * u1 - 1.0) + e2 * (2.0 * u2 - 1.0));

        // Pointer for the next phi2, as column_seq's R: 0 at a rise of the frame's reset (RST_INT
        // high, so the first code of a frame takes p = 0) and while ROT is low; else advanced by
        // the code consumed at this rise, p <- (p + k) mod 3.
        if (RST_INT || !ROT) p = 0;
        else p = (p + code) % 3;
        R <= 3'b001 << p;                   // a flop output: other blocks see it after the rise

        // frame reset draws a new flicker offset
        if (RST_INT) begin
            x1 = 0.0;
            x2 = 0.0;
            if (nf_rms > 0.0) nf = nf_rms * gauss();
        end else begin
            nw = (nw_rms > 0.0) ? nw_rms * gauss() : 0.0;
            // charge step of integ1; u is sampled on all three units, so its gain error is their
            // mean whatever the rotation
            e_mean = (e0 + e1 + e2) / 3.0;
            q1 = c1 * ((1.0 + e_mean) * (U + nf + nw) - v);

            // Finite gain. A parasitic-insensitive SC integrator: Cs between the input switches
            // and the virtual ground g, Ci from g to the output x, Cp at g, OTA gain A so that
            // v_g = -x/A. In phi1 Cs holds -Cs*u at its g side (top plate at VCM), Ci holds
            // Ci*(v_g - x) = -Ci*x*(1 + 1/A), Cp holds -Cp*x/A. At the end of phi2 Cs's bottom
            // plate sits at v and its top plate on g. The charge on g is conserved:
            //   Cs*(-x'/A - v) - Ci*x'*(1 + 1/A) - Cp*x'/A = -Cs*u - Ci*x*(1 + 1/A) - Cp*x/A
            // so, with c = Cs/Ci and p = Cp/Ci,
            //   x' = (x*(1 + (1 + p)/A) + c*(u - v)) / (1 + (1 + c + p)/A)
            //      ~ x*(1 - c/A) + c*(u - v)*(1 - (1 + c + p)/A)     (first order in 1/A)
            // The leak per cycle is c/A, whatever p is; p moves only the gain, by p/A (3e-5 for
            // p = 0.15 and A = 4000), which the ramp's gain fit removes: the model takes p = 0.
            x2_t = (x2 * (1.0 + 1.0 / a2) + c2 * x1) / (1.0 + (1.0 + c2) / a2);
            x1_t = (x1 * (1.0 + 1.0 / a1) + q1) / (1.0 + (1.0 + c1) / a1);
            // ideal settling returns the target itself, so that the ideal loop stays exact
            x2 = (tau2 > 0.0) ? settle(x2, x2_t - x2, tau2, sr2) : x2_t;
            x1 = (tau1 > 0.0) ? settle(x1, x1_t - x1, tau1, sr1) : x1_t;
            x2 = clip(x2, xmax2);
            x1 = clip(x1, xmax1);
        end
        if ((x1 < 0.0 ? -x1 : x1) > peak_x1) peak_x1 = (x1 < 0.0 ? -x1 : x1);
        if ((x2 < 0.0 ? -x2 : x2) > peak_x2) peak_x2 = (x2 < 0.0 ? -x2 : x2);
        y = b * U + k1 * x1 + k2 * x2;

        // decide after the edge: column_seq registers decision n at E(3+n)
        D0 <= (y > -0.6 + o0);
        D1 <= (y > 0.0 + o1);
        D2 <= (y > 0.6 + o2);
    end

    // ---- parameter file: every name once, `name = number` ----
    // The file comes from column/model.py; '#' starts a comment. A missing, repeated, unknown or
    // garbled line stops the simulation with $fatal.
    localparam int NPARAM = 24;
    string names[NPARAM] = '{"c1", "c2", "k1", "k2", "b", "span", "a1", "a2", "tau1", "tau2",
                             "sr1", "sr2", "tw", "xmax1", "xmax2", "e0", "e1", "e2", "o0", "o1",
                             "o2", "nw_rms", "nf_rms", "seed"};

    task automatic set_param(string name, real value);
        // an if chain: Icarus cannot case on a string
        if (name == "c1") c1 = value;
        else if (name == "c2") c2 = value;
        else if (name == "k1") k1 = value;
        else if (name == "k2") k2 = value;
        else if (name == "b") b = value;
        else if (name == "span") span = value;
        else if (name == "a1") a1 = value;
        else if (name == "a2") a2 = value;
        else if (name == "tau1") tau1 = value;
        else if (name == "tau2") tau2 = value;
        else if (name == "sr1") sr1 = value;
        else if (name == "sr2") sr2 = value;
        else if (name == "tw") tw = value;
        else if (name == "xmax1") xmax1 = value;
        else if (name == "xmax2") xmax2 = value;
        else if (name == "e0") e0 = value;
        else if (name == "e1") e1 = value;
        else if (name == "e2") e2 = value;
        else if (name == "o0") o0 = value;
        else if (name == "o1") o1 = value;
        else if (name == "o2") o2 = value;
        else if (name == "nw_rms") nw_rms = value;
        else if (name == "nf_rms") nf_rms = value;
        else if (name == "seed") begin
            seed = $rtoi(value);
            if ($itor(seed) != value) $fatal(1, "column_model: seed %f is not an integer", value);
        end
        else $fatal(1, "column_model: unknown parameter '%s'", name);
    endtask

    task automatic load_params();
        string path, line, name, rest, extra;
        int fd, count, number = 0, k;
        int seen[NPARAM];
        int index;
        real value;
        if (!$value$plusargs("params=%s", path)) return;   // ideal loop
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "column_model: cannot open the parameter file '%s'", path);
        foreach (seen[i]) seen[i] = 0;
        while ($fgets(line, fd)) begin
            number++;
            k = 0;
            while (k < line.len() && line[k] != "#") k++;
            line = line.substr(0, k - 1);                   // drop the comment
            name = "";
            count = $sscanf(line, "%s", name);
            if (count <= 0 || name == "") continue;        // blank or comment line
            extra = "";
            count = $sscanf(line, "%s = %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "column_model: %s, line %0d: not 'name = number': %s", path, number, line);
            index = -1;
            foreach (names[i]) if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "column_model: %s, line %0d: unknown parameter '%s'", path, number, name);
            if (seen[index] != 0)
                $fatal(1, "column_model: %s, line %0d: '%s' given twice", path, number, name);
            seen[index] = number;
            set_param(name, value);
        end
        $fclose(fd);
        foreach (names[i])
            if (seen[i] == 0)
                $fatal(1, "column_model: %s holds no line for '%s'", path, names[i]);
        if (a1 <= 0.0 || a2 <= 0.0 || tw <= 0.0 || xmax1 <= 0.0 || xmax2 <= 0.0 || span <= 0.0)
            $fatal(1, "column_model: %s: a1, a2, tw, xmax1, xmax2 and span must be positive", path);
    endtask
endmodule
