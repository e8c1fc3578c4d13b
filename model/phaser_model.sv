// Real-number model of one channel: S21 of every vector code and driver code.
module phaser_model (
    input  logic [6:0] vm,
    input  logic [2:0] drv,
    input  real        freq_ghz,     // 2.40, 2.44 or 2.48
    output real        gain_db,      // S21 in dB, 100 ohm ports
    output real        phase_deg
);

  localparam int UNITS = 31;
  localparam int NFREQ = 3;
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  // ppf: V(ip - in) and V(qp - qn) per volt of source EMF, with the vm_core gates as
  // load; the gate load follows the unit split, so it is kept for every a
  real ppf_i_re [0:UNITS][0:NFREQ-1];
  real ppf_i_im [0:UNITS][0:NFREQ-1];
  real ppf_q_re [0:UNITS][0:NFREQ-1];
  real ppf_q_im [0:UNITS][0:NFREQ-1];
  // DAC law: V(vmp - vmn) per volt on its gates of pair I+, I-, Q+, Q- (0..3) carrying
  // n units, into the driver's input
  real pair_re [0:3][0:UNITS][0:NFREQ-1];
  real pair_im [0:3][0:UNITS][0:NFREQ-1];
  // driver: V(rf_outp - rf_outn) / V(vmp - vmn) per driver code, into the channel load
  real drv_re [0:7][0:NFREQ-1];
  real drv_im [0:7][0:NFREQ-1];
  real freq [0:NFREQ-1];
  bit  loaded = 0;

  function automatic real nan();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  // PARAMETER FILE
  // Lines: `freq k GHz`, `ppf a k i_re i_im q_re q_im`, `pair NAME n k re im`,
  // `driver d k re im`, and comment lines starting with #. Fields are single-space
  // separated plain decimals; every entry must appear exactly once.
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_decimal(string s);
    if (s.len() == 0) return 0;
    if (s[0] == "0") return s.len() == 1;
    for (int i = 0; i < s.len(); i++)
      if (!is_digit(s[i])) return 0;
    return 1;
  endfunction

  // [-+]? (digits [. digits*] | . digits) ([eE] [-+]? digits)?
  function automatic bit is_real(string s);
    int i = 0;
    int mant = 0;
    if (i < s.len() && (s[i] == "-" || s[i] == "+")) i++;
    while (i < s.len() && is_digit(s[i])) begin i++; mant++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; mant++; end
    end
    if (mant == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      int ex = 0;
      i++;
      if (i < s.len() && (s[i] == "-" || s[i] == "+")) i++;
      while (i < s.len() && is_digit(s[i])) begin i++; ex++; end
      if (ex == 0) return 0;
    end
    return i == s.len();
  endfunction

  string path;
  string where;

  function automatic int index_of(string s, int hi);
    int v;
    if (!is_decimal(s)) $fatal(1, "phaser_model: %s: '%s' is not a plain decimal", where, s);
    v = s.atoi();
    if (v > hi) $fatal(1, "phaser_model: %s: %0d out of range 0..%0d", where, v, hi);
    return v;
  endfunction

  function automatic real number_of(string s);
    real v;
    if (!is_real(s)) $fatal(1, "phaser_model: %s: '%s' is not a finite number", where, s);
    v = s.atoreal();
    if (v != v || v > 1.0e300 || v < -1.0e300)
      $fatal(1, "phaser_model: %s: '%s' is not a finite number", where, s);
    return v;
  endfunction

  initial begin : load
    int fd, lineno, ntok, k, a, n, p, d;
    string line, t0, t1, t2, t3, t4, t5, t6, t7;
    bit seen_freq [0:NFREQ-1];
    bit seen_ppf [0:UNITS][0:NFREQ-1];
    bit seen_pair [0:3][0:UNITS][0:NFREQ-1];
    bit seen_drv [0:7][0:NFREQ-1];

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "phaser_model: no parameter file: give +model_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "phaser_model: cannot read parameter file '%s'", path);
    foreach (seen_freq[i]) seen_freq[i] = 0;
    foreach (seen_ppf[i, j]) seen_ppf[i][j] = 0;
    foreach (seen_pair[i, j, m]) seen_pair[i][j][m] = 0;
    foreach (seen_drv[i, j]) seen_drv[i][j] = 0;

    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      $sformat(where, "%s line %0d", path, lineno);
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0) $fatal(1, "phaser_model: %s: empty line", where);
      if (line[0] == "#") continue;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == " " && (i == 0 || i == line.len() - 1 || line[i - 1] == " "))
          $fatal(1, "phaser_model: %s: fields must be separated by single spaces: '%s'", where, line);
        if (line[i] < " " || line[i] > "~")
          $fatal(1, "phaser_model: %s: control character in '%s'", where, line);
      end
      t0 = ""; t1 = ""; t2 = ""; t3 = ""; t4 = ""; t5 = ""; t6 = ""; t7 = "";
      ntok = $sscanf(line, "%s %s %s %s %s %s %s %s", t0, t1, t2, t3, t4, t5, t6, t7);

      if (t0 == "freq") begin
        if (ntok != 3) $fatal(1, "phaser_model: %s: want 'freq k GHz': '%s'", where, line);
        k = index_of(t1, NFREQ - 1);
        if (seen_freq[k]) $fatal(1, "phaser_model: %s: freq %0d given twice", where, k);
        freq[k] = number_of(t2);
        seen_freq[k] = 1;
      end else if (t0 == "ppf") begin
        if (ntok != 7) $fatal(1, "phaser_model: %s: want 'ppf a k i_re i_im q_re q_im': '%s'", where, line);
        a = index_of(t1, UNITS);
        k = index_of(t2, NFREQ - 1);
        if (seen_ppf[a][k]) $fatal(1, "phaser_model: %s: ppf %0d %0d given twice", where, a, k);
        ppf_i_re[a][k] = number_of(t3);
        ppf_i_im[a][k] = number_of(t4);
        ppf_q_re[a][k] = number_of(t5);
        ppf_q_im[a][k] = number_of(t6);
        seen_ppf[a][k] = 1;
      end else if (t0 == "pair") begin
        if (ntok != 6) $fatal(1, "phaser_model: %s: want 'pair NAME n k re im': '%s'", where, line);
        if (t1 == "ip") p = 0;
        else if (t1 == "in") p = 1;
        else if (t1 == "qp") p = 2;
        else if (t1 == "qn") p = 3;
        else $fatal(1, "phaser_model: %s: no pair '%s' (ip in qp qn)", where, t1);
        n = index_of(t2, UNITS);
        k = index_of(t3, NFREQ - 1);
        if (seen_pair[p][n][k]) $fatal(1, "phaser_model: %s: pair %s %0d %0d given twice", where, t1, n, k);
        pair_re[p][n][k] = number_of(t4);
        pair_im[p][n][k] = number_of(t5);
        seen_pair[p][n][k] = 1;
      end else if (t0 == "driver") begin
        if (ntok != 5) $fatal(1, "phaser_model: %s: want 'driver d k re im': '%s'", where, line);
        d = index_of(t1, 7);
        k = index_of(t2, NFREQ - 1);
        if (seen_drv[d][k]) $fatal(1, "phaser_model: %s: driver %0d %0d given twice", where, d, k);
        drv_re[d][k] = number_of(t3);
        drv_im[d][k] = number_of(t4);
        seen_drv[d][k] = 1;
      end else begin
        $fatal(1, "phaser_model: %s: unknown entry '%s'", where, line);
      end
    end
    $fclose(fd);

    // complete, and the frequencies in order
    foreach (seen_freq[i])
      if (!seen_freq[i]) $fatal(1, "phaser_model: %s: freq %0d missing", path, i);
    foreach (seen_ppf[i, j])
      if (!seen_ppf[i][j]) $fatal(1, "phaser_model: %s: ppf %0d %0d missing", path, i, j);
    foreach (seen_pair[i, j, m])
      if (!seen_pair[i][j][m]) $fatal(1, "phaser_model: %s: pair %0d %0d %0d missing", path, i, j, m);
    foreach (seen_drv[i, j])
      if (!seen_drv[i][j]) $fatal(1, "phaser_model: %s: driver %0d %0d missing", path, i, j);
    for (int i = 1; i < NFREQ; i++)
      if (!(freq[i] > freq[i - 1])) $fatal(1, "phaser_model: %s: frequencies not rising", path);
    loaded = 1;
  end

  // CHANNEL EQUATION
  // S21 = 2 * D(drv) * ( H_I(a) * G_I(a) + H_Q(a) * G_Q(31 - a) )
  // a = vm[4:0] units steered to I, 31 - a to Q; vm[6] picks the I- pair, vm[5] the Q-
  // pair. The factor 2 refers the output voltage to the source EMF (100 ohm ports).
  task automatic s21_at(input int k, input logic [6:0] code, input logic [2:0] d,
                        output real re, output real im);
    int a, pi_, pq;
    real vi_re, vi_im, vq_re, vq_im, vm_re, vm_im;
    a = code[4:0];
    pi_ = code[6] ? 1 : 0;
    pq = code[5] ? 3 : 2;
    // I side: ppf I output times the I pair at a units
    vi_re = ppf_i_re[a][k] * pair_re[pi_][a][k] - ppf_i_im[a][k] * pair_im[pi_][a][k];
    vi_im = ppf_i_re[a][k] * pair_im[pi_][a][k] + ppf_i_im[a][k] * pair_re[pi_][a][k];
    // Q side: ppf Q output times the Q pair at 31 - a units
    vq_re = ppf_q_re[a][k] * pair_re[pq][UNITS - a][k] - ppf_q_im[a][k] * pair_im[pq][UNITS - a][k];
    vq_im = ppf_q_re[a][k] * pair_im[pq][UNITS - a][k] + ppf_q_im[a][k] * pair_re[pq][UNITS - a][k];
    // vector sum on the shared load
    vm_re = vi_re + vq_re;
    vm_im = vi_im + vq_im;
    // driver
    re = 2.0 * (drv_re[d][k] * vm_re - drv_im[d][k] * vm_im);
    im = 2.0 * (drv_re[d][k] * vm_im + drv_im[d][k] * vm_re);
  endtask

  // Between two parameter frequencies S21 is interpolated linearly; outside the band,
  // or with an unknown code, both outputs are NaN.
  always @(vm, drv, freq_ghz, loaded) begin : evaluate
    real re, im, re0, im0, re1, im1, t;
    int k;
    re = nan();
    im = nan();
    if (loaded && !$isunknown({vm, drv}) && freq_ghz >= freq[0] - 1e-9
        && freq_ghz <= freq[NFREQ - 1] + 1e-9) begin
      k = 0;
      while (k < NFREQ - 2 && freq_ghz > freq[k + 1]) k++;
      t = (freq_ghz - freq[k]) / (freq[k + 1] - freq[k]);
      if (t < 0.0) t = 0.0;
      if (t > 1.0) t = 1.0;
      s21_at(k, vm, drv, re0, im0);
      s21_at(k + 1, vm, drv, re1, im1);
      re = re0 + t * (re1 - re0);
      im = im0 + t * (im1 - im0);
    end else if (loaded && freq_ghz != 0.0 && !$isunknown({vm, drv})) begin
      $warning("phaser_model: %g GHz is outside the parameters' band %g-%g GHz",
               freq_ghz, freq[0], freq[NFREQ - 1]);
    end
    gain_db = 20.0 * $log10($sqrt(re * re + im * im));
    phase_deg = $atan2(im, re) * 180.0 / PI;
  end

endmodule
