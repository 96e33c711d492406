// Parameter file reader

localparam int SCALARS = 32;

function automatic string scalar_name(input int index);
    case (index)
        0: return "vdd";
        1: return "f_ref";
        2: return "vlo";
        3: return "vmid";
        4: return "vhi";
        5: return "r_filter";
        6: return "c1";
        7: return "c2";
        8: return "r_ladder";
        9: return "icp_n16";
        10: return "icp_n20";
        11: return "icp_n24";
        12: return "pfd_vctrl_vlo";
        13: return "pfd_vctrl_mid";
        14: return "pfd_vctrl_vhi";
        15: return "pfd_offset_vlo";
        16: return "pfd_offset_mid";
        17: return "pfd_offset_vhi";
        18: return "pfd_reset_vlo";
        19: return "pfd_reset_mid";
        20: return "pfd_reset_vhi";
        21: return "div_first_n16";
        22: return "div_first_n20";
        23: return "div_first_n24";
        24: return "logic_delay";
        25: return "dcc_tau";
        26: return "dcc_duty_start";
        27: return "dcc_duty_p";
        28: return "dcc_duty_n";
        29: return "dcc_cm";
        30: return "servo_error";
        31: return "servo_settle";
        default: return "";
    endcase
endfunction

// index of a scalar key, or -1
function automatic int scalar_index(input string key);
    for (int i = 0; i < SCALARS; i++)
        if (key == scalar_name(i))
            return i;
    return -1;
endfunction

task automatic set_scalar(input int index, input real value);
    case (index)
        0: vdd = value;
        1: f_ref = value;
        2: vlo = value;
        3: vmid = value;
        4: vhi = value;
        5: r_filter = value;
        6: c1 = value;
        7: c2 = value;
        8: r_ladder = value;
        9: icp[0] = value;
        10: icp[1] = value;
        11: icp[2] = value;
        12: pfd_vctrl[0] = value;
        13: pfd_vctrl[1] = value;
        14: pfd_vctrl[2] = value;
        15: pfd_offset[0] = value;
        16: pfd_offset[1] = value;
        17: pfd_offset[2] = value;
        18: pfd_reset[0] = value;
        19: pfd_reset[1] = value;
        20: pfd_reset[2] = value;
        21: div_first[0] = value;
        22: div_first[1] = value;
        23: div_first[2] = value;
        24: logic_delay = value;
        25: dcc_tau = value;
        26: dcc_duty_start = value;
        27: dcc_duty_p = value;
        28: dcc_duty_n = value;
        29: dcc_cm = value;
        30: servo_error = value;
        31: servo_settle = value;
        default: ;
    endcase
endtask

// The parameter file holds one entry a line, and # starts a comment. A scalar line is a key
// and a value in SI units (V, Hz, ohm, F, A, s), duties in percent and div_first in ring
// cycles. The ring table is given by "ring_vctrl" with the vctrl points in V (3 to 8),
// "ring_temps" with three temperatures in C, and one line "ring TEMP CODE F..." for every
// temperature and band code, with the frequency in Hz at each vctrl point. Every key must
// appear, and an unknown key, a short line, a garbled number or a missing table row stops
// the run.
localparam int MAX_TOKENS = 16;

string token [0:MAX_TOKENS-1];
int tokens;

// split a line at blanks, up to a comment
task automatic split_line(input string line);
    string word;
    byte c;
    bit comment;
    tokens = 0;
    word = "";
    comment = 1'b0;
    for (int i = 0; i <= line.len() && !comment; i++) begin
        c = (i < line.len()) ? line[i] : " ";
        comment = c == "#";
        if (comment || c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
            if (word.len() > 0 && tokens < MAX_TOKENS) begin
                token[tokens] = word;
                tokens++;
            end
            word = "";
        end else begin
            word = {word, string'(c)};
        end
    end
endtask

// the number in token[index], or a stop if it is not one
function automatic real number(input int index, input string path, input int line_number);
    string word;
    byte c;
    real value;
    word = token[index];
    for (int i = 0; i < word.len(); i++) begin
        c = word[i];
        if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
            $fatal(1, "model: %s line %0d: %s is not a number", path, line_number, word);
    end
    if ($sscanf(word, "%f", value) != 1)
        $fatal(1, "model: %s line %0d: %s is not a number", path, line_number, word);
    return value;
endfunction

task automatic read_parameters(input string path);
    int fd, line_number, code, index, rows, temp_index;
    bit temps_seen;
    string line, key;
    real temp;
    bit seen [0:SCALARS-1];
    bit row_seen [0:CODES-1][0:TEMPS-1];

    fd = $fopen(path, "r");
    if (fd == 0)
        $fatal(1, "model: cannot open parameter file %s", path);
    points = 0;
    rows = 0;
    temps_seen = 1'b0;
    for (int k = 0; k < SCALARS; k++)
        seen[k] = 1'b0;
    line_number = 0;
    for (int c = 0; c < CODES; c++)
        for (int t = 0; t < TEMPS; t++)
            row_seen[c][t] = 1'b0;

    while ($fgets(line, fd) != 0) begin
        line_number++;
        split_line(line);
        if (tokens == 0)
            continue;
        key = token[0];

        if (key == "ring_vctrl") begin
            if (tokens < 4 || tokens > MAX_POINTS + 1)
                $fatal(1, "model: %s line %0d: ring_vctrl needs 3 to %0d points", path, line_number, MAX_POINTS);
            points = tokens - 1;
            for (int p = 0; p < points; p++)
                ring_vctrl[p] = number(p + 1, path, line_number);
        end else if (key == "ring_temps") begin
            if (tokens != TEMPS + 1)
                $fatal(1, "model: %s line %0d: ring_temps needs %0d temperatures", path, line_number, TEMPS);
            for (int t = 0; t < TEMPS; t++)
                ring_temp[t] = number(t + 1, path, line_number);
            temps_seen = 1'b1;
        end else if (key == "ring") begin
            if (points == 0 || !temps_seen)
                $fatal(1, "model: %s line %0d: ring rows must follow ring_vctrl and ring_temps", path, line_number);
            if (tokens != points + 3)
                $fatal(1, "model: %s line %0d: a ring row needs a temperature, a code and %0d frequencies",
                       path, line_number, points);
            temp = number(1, path, line_number);
            code = int'(number(2, path, line_number));
            temp_index = -1;
            for (int t = 0; t < TEMPS; t++)
                if (temp == ring_temp[t])
                    temp_index = t;
            if (temp_index < 0 || code < 0 || code >= CODES)
                $fatal(1, "model: %s line %0d: no table place for temperature %g code %0d", path, line_number, temp, code);
            if (row_seen[code][temp_index])
                $fatal(1, "model: %s line %0d: repeated ring row", path, line_number);
            row_seen[code][temp_index] = 1'b1;
            rows++;
            for (int p = 0; p < points; p++)
                ring_f[code][temp_index][p] = number(p + 3, path, line_number);
        end else begin
            if (tokens != 2)
                $fatal(1, "model: %s line %0d: expected a key and one number, not %0d items", path, line_number, tokens);
            index = scalar_index(key);
            if (index < 0)
                $fatal(1, "model: %s line %0d: unknown key %s", path, line_number, key);
            set_scalar(index, number(1, path, line_number));
            seen[index] = 1'b1;
        end
    end
    $fclose(fd);

    for (int k = 0; k < SCALARS; k++)
        if (!seen[k])
            $fatal(1, "model: %s sets no %s", path, scalar_name(k));
    if (!temps_seen)
        $fatal(1, "model: %s sets no ring_temps", path);
    if (points == 0)
        $fatal(1, "model: %s sets no ring_vctrl", path);
    if (rows != CODES * TEMPS)
        $fatal(1, "model: %s has %0d ring rows, %0d needed", path, rows, CODES * TEMPS);
endtask

// sanity of the fitted values
task automatic check_parameters();
    real f_cold, f_hot;
    assert (vdd > 0.0 && f_ref > 0.0) else $fatal(1, "model: vdd and f_ref must be positive");
    assert (0.0 < vlo && vlo < vmid && vmid < vhi && vhi < vdd)
        else $fatal(1, "model: window must satisfy 0 < vlo < vmid < vhi < vdd");
    assert (r_filter > 0.0 && c1 > 0.0 && c2 > 0.0 && r_ladder > 0.0)
        else $fatal(1, "model: filter and ladder values must be positive");
    assert (icp[0] > 0.0 && icp[1] > 0.0 && icp[2] > 0.0) else $fatal(1, "model: Icp must be positive");
    assert (logic_delay >= 0.0 && logic_delay < 0.5 / f_ref)
        else $fatal(1, "model: the logic delay must lie from 0 to half a period");
    assert (pfd_vctrl[0] < pfd_vctrl[1] && pfd_vctrl[1] < pfd_vctrl[2])
        else $fatal(1, "model: pfd_vctrl must rise from vlo to vhi");
    for (int p = 0; p < 3; p++) begin
        assert (pfd_reset[p] > 0.0) else $fatal(1, "model: reset width must be positive");
        assert (pfd_offset[p] < pfd_reset[p] && pfd_offset[p] > -pfd_reset[p])
            else $fatal(1, "model: zero-charge offset must be smaller than the reset width");
    end
    for (int n = 0; n < 3; n++)
        assert (div_first[n] > 0.0) else $fatal(1, "model: div_first must be positive");
    assert (dcc_tau > 0.0) else $fatal(1, "model: dcc_tau must be positive");
    assert (servo_error > -1.0 && servo_error < 1.0 && servo_settle >= 0.0)
        else $fatal(1, "model: servo_error must lie inside +-1 and servo_settle must not be negative");
    assert (ring_temp[0] < ring_temp[1] && ring_temp[1] < ring_temp[2])
        else $fatal(1, "model: ring_temps must rise");
    for (int p = 1; p < points; p++)
        assert (ring_vctrl[p] > ring_vctrl[p-1]) else $fatal(1, "model: ring_vctrl must rise");

    // every band must speed up with vctrl, and must move with temperature (a table taken at one
    // temperature has df/dT = 0, and then no ramp or wake ever needs a band step)
    for (int c = 0; c < CODES; c++) begin
        for (int t = 0; t < TEMPS; t++)
            for (int p = 0; p < points; p++) begin
                assert (ring_f[c][t][p] > 0.0) else $fatal(1, "model: code %0d has a frequency of zero or less", c);
                if (p > 0)
                    assert (ring_f[c][t][p] > ring_f[c][t][p-1])
                        else $fatal(1, "model: code %0d at %g C does not rise with vctrl", c, ring_temp[t]);
            end
        for (int p = 0; p < points; p++) begin
            f_cold = ring_f[c][0][p];
            f_hot = ring_f[c][TEMPS-1][p];
            assert ((f_hot - f_cold) > 1e-6 * f_cold || (f_cold - f_hot) > 1e-6 * f_cold)
                else $fatal(1, "model: code %0d has a fitted df/dT of zero at vctrl %g V", c, ring_vctrl[p]);
        end
    end
endtask
