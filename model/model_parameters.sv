// Reader of the model's parameter file, one "name = value" a line with # comments.
`timescale 1ns / 1ps

package model_parameters;

    localparam int CAPACITY = 256;

    string file_name = "";
    string names [0:CAPACITY-1];
    real   values [0:CAPACITY-1];
    bit    used [0:CAPACITY-1];
    int    count = 0;
    int    errors = 0;

    function automatic void report(string message);
        $display("error: %s", message);
        errors++;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        return text.substr(first, last);
    endfunction

    // NUMBERS
    // The syntax is checked by hand, because $sscanf reads "1.5x" as 1.5.
    function automatic real to_real(string text);
        real value = 0.0;
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        int length = text.len();
        real value;
        if (i < length && (text[i] == "+" || text[i] == "-")) i++;
        while (i < length && is_digit(text[i])) begin i++; digits++; end
        if (i < length && text[i] == ".") begin
            i++;
            while (i < length && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < length && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < length && (text[i] == "+" || text[i] == "-")) i++;
            while (i < length && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        if (i != length) return 0;
        value = to_real(text);
        return value - value == 0.0;
    endfunction

    function automatic bit is_name(string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (!(is_digit(text[i]) || (text[i] >= "a" && text[i] <= "z") || text[i] == "_")) return 0;
        return 1;
    endfunction

    function automatic int find(string name);
        for (int i = 0; i < count; i++) if (names[i] == name) return i;
        return -1;
    endfunction

    // FILE
    function automatic void load(string path);
        int channel;
        int number = 0;
        int position;
        string line;
        string name;
        string text;

        file_name = path;
        channel = $fopen(path, "r");
        if (channel == 0) $fatal(1, "cannot open parameter file '%s'", path);
        while ($fgets(line, channel)) begin
            number++;
            position = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin position = i; break; end
            if (position >= 0) line = line.substr(0, position - 1);
            line = trim(line);
            if (line.len() == 0) continue;

            position = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "=") begin position = i; break; end
            if (position < 0) begin
                report($sformatf("%s line %0d: no '=' in '%s'", path, number, line));
                continue;
            end
            name = trim(line.substr(0, position - 1));
            text = trim(line.substr(position + 1, line.len() - 1));
            if (!is_name(name)) begin
                report($sformatf("%s line %0d: '%s' is no parameter name", path, number, name));
                continue;
            end
            if (!is_number(text)) begin
                report($sformatf("%s line %0d: %s = '%s' is no finite number", path, number, name, text));
                continue;
            end
            if (find(name) >= 0) begin
                report($sformatf("%s line %0d: %s is given twice", path, number, name));
                continue;
            end
            if (count == CAPACITY) $fatal(1, "%s holds more than %0d parameters", path, CAPACITY);
            names[count] = name;
            values[count] = to_real(text);
            used[count] = 0;
            count++;
        end
        $fclose(channel);
        stop_on_errors();
    endfunction

    // LOOKUP
    // A missing name is reported and read as zero, so that every missing name is
    // listed before the run stops in finish_lookup.
    function automatic real lookup(string name);
        int index = find(name);
        if (index < 0) begin
            report($sformatf("parameter %s is missing from %s", name, file_name));
            return 0.0;
        end
        used[index] = 1;
        return values[index];
    endfunction

    function automatic void require(bit condition, string message);
        if (!condition) report(message);
    endfunction

    // Names that the model never asked for are unknown to it.
    function automatic void finish_lookup();
        for (int i = 0; i < count; i++)
            if (!used[i]) report($sformatf("parameter %s in %s is unknown to the model", names[i], file_name));
        stop_on_errors();
    endfunction

    function automatic void stop_on_errors();
        if (errors > 0) $fatal(1, "%0d error(s) in parameter file %s", errors, file_name);
    endfunction

endpackage
