// ---------------------------------------------------------------------------
// achtileclock_model_pkg.sv  model parameters and filter trajectory
// ---------------------------------------------------------------------------
`timescale 1fs / 1fs

package achtileclock_model_pkg;

  localparam int BANDS      = 32;
  localparam int CODES      = 32;
  localparam int MAX_POINTS = 256;
  localparam int TRIM_MID   = 480;

  // ---------------------------------------------------------------------------
  // Parameters, read at run time
  // ---------------------------------------------------------------------------
  string corner;
  real   vdd;
  real   f_ref;
  real   r;
  real   c1;
  real   c2;
  real   vmid;
  real   vl;
  real   vh;
  real   pfd_reset;
  real   div_delay;
  real   dead;
  real   trim_step;
  real   pump_up   [CODES];
  real   pump_dn   [CODES];
  int    points;
  real   vctrl_points [MAX_POINTS];
  real   band_freq    [BANDS][MAX_POINTS];

  // Far end of the temperature range, optional as a group
  localparam real TEMP_LOW  = -40.0;
  localparam real TEMP_HIGH = 125.0;
  bit    has_far = 1'b0;
  real   temp;
  real   far_temp;
  real   far_freq     [BANDS][MAX_POINTS];
  bit    far_seen     [BANDS];

  // derived
  real   t_ref;
  real   tau;
  real   share_vctrl;
  real   share_vc1;

  // Delays are written in femtoseconds, the time unit of every model file,
  // because Verilator rounds a real delay to whole time units.
  localparam real TICKS = 1e15;

  function automatic real now();
    return $realtime / TICKS;
  endfunction

  function automatic real magnitude(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---------------------------------------------------------------------------
  // Filter trajectory
  // ---------------------------------------------------------------------------
  // Between events the filter has a closed form. The charge-weighted mean of
  // the two nodes ramps, and their difference relaxes with tau towards its
  // end value:
  //   vctrl = mean + share_vctrl * diff,  vc1 = mean - share_vc1 * diff
  typedef struct {
    real start;
    real mean;
    real slope;
    real diff;
    real diff_end;
  } trajectory_t;

  function automatic real diff_at(trajectory_t path, real t);
    return path.diff_end + (path.diff - path.diff_end) * $exp(-(t - path.start) / tau);
  endfunction

  function automatic real vctrl_at(trajectory_t path, real t);
    return path.mean + path.slope * (t - path.start) + share_vctrl * diff_at(path, t);
  endfunction

  function automatic real vc1_at(trajectory_t path, real t);
    return path.mean + path.slope * (t - path.start) - share_vc1 * diff_at(path, t);
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  typedef string words_t[$];

  function automatic words_t split(string line);
    words_t words;
    string  word = "";
    byte    c;
    for (int i = 0; i < line.len(); i++) begin
      c = line.getc(i);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  // Strict decimal number: digits, one point, an optional exponent
  function automatic bit to_real(string word, output real value);
    int  digits = 0;
    int  i = 0;
    byte c;
    value = 0.0;
    if (word.len() == 0) return 1'b0;
    c = word.getc(0);
    if (c == "+" || c == "-") i++;
    for (; i < word.len(); i++) begin
      c = word.getc(i);
      if (c >= "0" && c <= "9") digits++;
      else if (c != ".") break;
    end
    if (digits == 0) return 1'b0;
    if (i < word.len()) begin
      c = word.getc(i);
      if (c != "e" && c != "E") return 1'b0;
      i++;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
      if (i == word.len()) return 1'b0;
      for (; i < word.len(); i++) begin
        c = word.getc(i);
        if (c < "0" || c > "9") return 1'b0;
      end
    end
    value = word.atoreal();
    return 1'b1;
  endfunction

  function automatic string read_values(words_t words, int first, int count, output real values [MAX_POINTS]);
    if (words.size() - first != count)
      return $sformatf("%s needs %0d values, has %0d", words[0], count, words.size() - first);
    for (int i = 0; i < count; i++)
      if (!to_real(words[first + i], values[i]))
        return $sformatf("%s: not a number: %s", words[0], words[first + i]);
    return "";
  endfunction

  // Returns an empty string, or what is wrong with the file
  function automatic string load(string path);
    int     fd;
    int     line_number = 0;
    string  line;
    string  where;
    string  problem;
    words_t words;
    real    values [MAX_POINTS];
    real    value;
    int     band;
    bit     seen [string];
    bit     band_seen [BANDS];
    string  scalars [13] = '{"vdd", "f_ref", "r", "c1", "c2", "vmid", "vl", "vh",
                             "pfd_reset", "div_delay", "dead", "trim_step", "temp"};

    fd = $fopen(path, "r");
    if (fd == 0) return {"cannot open ", path};
    points = 0;
    has_far = 1'b0;
    foreach (band_seen[i]) band_seen[i] = 1'b0;
    foreach (far_seen[i]) far_seen[i] = 1'b0;

    while ($fgets(line, fd) > 0) begin
      line_number++;
      where = $sformatf("%s:%0d", path, line_number);
      words = split(line);
      if (words.size() == 0) continue;
      if (words[0] != "band_freq" && words[0] != "far_freq" && seen.exists(words[0])) begin
        $fclose(fd);
        return {where, ": ", words[0], " given twice"};
      end
      seen[words[0]] = 1'b1;
      problem = "";

      case (words[0])
        "corner":
          if (words.size() != 2) problem = "corner needs one word";
          else corner = words[1];
        "vdd", "f_ref", "r", "c1", "c2", "vmid", "vl", "vh", "pfd_reset", "div_delay",
        "dead", "trim_step", "temp", "far_temp": begin
          problem = read_values(words, 1, 1, values);
          value = values[0];
          case (words[0])
            "vdd":       vdd       = value;
            "f_ref":     f_ref     = value;
            "r":         r         = value;
            "c1":        c1        = value;
            "c2":        c2        = value;
            "vmid":      vmid      = value;
            "vl":        vl        = value;
            "vh":        vh        = value;
            "pfd_reset": pfd_reset = value;
            "div_delay": div_delay = value;
            "dead":      dead      = value;
            "trim_step": trim_step = value;
            "temp":      temp      = value;
            default:     far_temp  = value;
          endcase
        end
        "pump_up": begin
          problem = read_values(words, 1, CODES, values);
          for (int i = 0; i < CODES; i++) pump_up[i] = values[i];
        end
        "pump_dn": begin
          problem = read_values(words, 1, CODES, values);
          for (int i = 0; i < CODES; i++) pump_dn[i] = values[i];
        end
        "vctrl_points": begin
          if (words.size() < 3 || words.size() - 1 > MAX_POINTS)
            problem = $sformatf("vctrl_points needs 2 to %0d values", MAX_POINTS);
          else begin
            points  = words.size() - 1;
            problem = read_values(words, 1, points, values);
            for (int i = 0; i < points; i++) vctrl_points[i] = values[i];
            for (int i = 1; i < points && problem == ""; i++)
              if (vctrl_points[i] <= vctrl_points[i - 1]) problem = "vctrl_points must ascend";
          end
        end
        "band_freq": begin
          if (points == 0)
            problem = "band_freq before vctrl_points";
          else if (words.size() < 2 || $sscanf(words[1], "%d", band) != 1 || band < 0 || band >= BANDS)
            problem = "band_freq needs a band number from 0 to 31";
          else if (band_seen[band])
            problem = $sformatf("band_freq %0d given twice", band);
          else begin
            band_seen[band] = 1'b1;
            problem = read_values(words, 2, points, values);
            for (int i = 0; i < points; i++) band_freq[band][i] = values[i];
          end
        end
        "far_freq": begin
          if (points == 0)
            problem = "far_freq before vctrl_points";
          else if (words.size() < 2 || $sscanf(words[1], "%d", band) != 1 || band < 0 || band >= BANDS)
            problem = "far_freq needs a band number from 0 to 31";
          else if (far_seen[band])
            problem = $sformatf("far_freq %0d given twice", band);
          else begin
            far_seen[band] = 1'b1;
            problem = read_values(words, 2, points, values);
            for (int i = 0; i < points; i++) far_freq[band][i] = values[i];
          end
        end
        default:
          problem = {"unknown entry ", words[0]};
      endcase

      if (problem != "") begin
        $fclose(fd);
        return {where, ": ", problem};
      end
    end
    $fclose(fd);

    // Completeness and sense
    if (!seen.exists("corner")) return {path, ": missing corner"};
    foreach (scalars[i])
      if (!seen.exists(scalars[i])) return {path, ": missing ", scalars[i]};
    if (!seen.exists("pump_up") || !seen.exists("pump_dn")) return {path, ": missing pump currents"};
    if (points == 0) return {path, ": missing vctrl_points"};
    foreach (band_seen[i])
      if (!band_seen[i]) return $sformatf("%s: missing band_freq %0d", path, i);
    if (vdd <= 0.0 || f_ref <= 0.0 || r <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || pfd_reset <= 0.0)
      return {path, ": vdd, f_ref, r, c1, c2 and pfd_reset must be above zero"};
    if (div_delay < 0.0) return {path, ": div_delay is negative"};
    if (!(vl > 0.0 && vl < vmid && vmid < vh && vh < vdd))
      return {path, ": trip points must lie as 0 < vl < vmid < vh < vdd"};
    if (!(dead > 0.0 && vmid - dead > vl && vmid + dead < vh))
      return {path, ": dead must be above zero and keep vmid +- dead inside vl to vh"};
    if (trim_step <= 0.0) return {path, ": trim_step must be above zero"};

    if (temp < TEMP_LOW || temp > TEMP_HIGH)
      return $sformatf("%s: temp %.1f C outside %.0f to %.0f C", path, temp, TEMP_LOW, TEMP_HIGH);

    // Far-end table
    has_far = seen.exists("far_temp") || seen.exists("far_freq");
    if (has_far) begin
      if (!seen.exists("far_temp") || !seen.exists("far_freq"))
        return {path, ": a far-end table needs far_temp and far_freq together"};
      if (far_temp < TEMP_LOW || far_temp > TEMP_HIGH)
        return $sformatf("%s: far_temp %.1f C outside %.0f to %.0f C", path, far_temp, TEMP_LOW, TEMP_HIGH);
      if (far_temp == temp) return {path, ": far_temp equals temp"};
    end

    t_ref       = 1.0 / f_ref;
    tau         = r * c1 * c2 / (c1 + c2);
    share_vctrl = c1 / (c1 + c2);
    share_vc1   = c2 / (c1 + c2);
    return "";
  endfunction

endpackage
