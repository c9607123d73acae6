// Parameter reader and shared arithmetic of the real-number block models.
`timescale 1ps/1fs

package model_pkg;

    localparam int  MAX_ENTRIES = 2048;
    localparam real TIME_TOL    = 1e-15;              // s, simulator time steps are 1 fs

    // PARAMETER SET
    // One "name value" pair a line, "#" starts a comment. The file is named by the
    // +model_params= plusarg and read once, on the first look-up.
    string entry_name  [MAX_ENTRIES];
    string entry_text  [MAX_ENTRIES];
    int    entry_count = -1;
    string source;

    // A word is a number when it reads [+-]digits[.digits][e[+-]digits] in full.
    function automatic bit is_number(input string word);
        int i;
        int digits;
        int exponent;

        i      = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            exponent = 0;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                exponent++;
            end
            if (exponent == 0)
                return 1'b0;
        end
        return i == word.len();
    endfunction

    function automatic void load();
        int    fd;
        int    line_number;
        int    count;
        string line;
        string word;
        string words [3];

        if (!$value$plusargs("model_params=%s", source))
            $fatal(1, "model parameters: no +model_params=FILE given");
        fd = $fopen(source, "r");
        if (fd == 0)
            $fatal(1, "model parameters: cannot open %s", source);

        entry_count = 0;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;

            // Split into words up to a comment.
            count = 0;
            word  = "";
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || line[i] == "#" || line[i] == " " || line[i] == "\t"
                    || line[i] == "\n" || line[i] == 8'd13) begin
                    if (word != "") begin
                        if (count < 3)
                            words[count] = word;
                        count++;
                        word = "";
                    end
                    if (i < line.len() && line[i] == "#")
                        break;
                end else
                    word = {word, line.substr(i, i)};
            end
            if (count == 0)
                continue;
            if (count != 2)
                $fatal(1, "model parameters: %s line %0d is not a name and one value", source, line_number);
            for (int i = 0; i < entry_count; i++)
                if (entry_name[i] == words[0])
                    $fatal(1, "model parameters: %s gives %s twice", source, words[0]);
            if (entry_count == MAX_ENTRIES)
                $fatal(1, "model parameters: %s has more than %0d entries", source, MAX_ENTRIES);
            entry_name[entry_count] = words[0];
            entry_text[entry_count] = words[1];
            entry_count++;
        end
        $fclose(fd);
    endfunction

    function automatic string text(input string name);
        if (entry_count < 0)
            load();
        for (int i = 0; i < entry_count; i++)
            if (entry_name[i] == name)
                return entry_text[i];
        $fatal(1, "model parameters: %s has no %s", source, name);
        return "";
    endfunction

    function automatic real value(input string name);
        string word;
        real   number;

        word = text(name);
        if (!is_number(word))
            $fatal(1, "model parameters: %s = %s is not a number", name, word);
        number = word.atoreal();
        return number;
    endfunction

    function automatic int whole(input string name);
        real number;

        number = value(name);
        if (number != $floor(number) || number > 1.0e9 || number < -1.0e9)
            $fatal(1, "model parameters: %s = %g is not a whole number", name, number);
        return int'(number);
    endfunction

    function automatic real indexed(input string stem, input int index);
        return value($sformatf("%s_%0d", stem, index));
    endfunction

    function automatic real indexed2(input string stem, input int row, input int column);
        return value($sformatf("%s_%0d_%0d", stem, row, column));
    endfunction

    // DELAYS
    // A span in seconds as a delay in picoseconds, never negative. Times are kept in
    // seconds as reals, and a wake-up may land up to half a femtosecond past its mark.
    function automatic real delay_ps(input real span);
        return (span > 0.0) ? span * 1e12 : 0.0;
    endfunction

    // FILTER TRAJECTORY
    // Between changes of its pump current the filter gives
    // vctrl(t) = a + b (t - t0) + c exp(-(t - t0) / tau).
    function automatic real trajectory(input real a, input real b, input real c, input real tau, input real span);
        return a + b * span + c * $exp(-span / tau);
    endfunction

endpackage
