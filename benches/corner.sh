#!/bin/sh
# writes a deck for one corner: the kit's section with the corner's resistor
# and capacitor set, its supply and temperature, and whole paths to the
# netlists under build/
# usage: corner.sh [-s] CORNER DECK ROOT [VDD]
# A block bench carries one .lib line and one .param vdd line, which are
# replaced. With -s the deck is a signoff deck, which has neither: the section,
# temperature and supply go below its title, $ROOT becomes ROOT, and every
# netlist that defines a subcircuit it needs is included from build/extracted/
# (a drawn block), build/xschem/ and spice/, as signoff supplies them. VDD
# overrides the corner's supply.
signoff_deck=0
if [ "$1" = -s ]; then
    signoff_deck=1
    shift
fi
corner=$1 deck=$2 root=$3 supply=$4
kit=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/combined
cells=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
case $corner in
tt) process=tt vdd=1.8 temp=27 passive=nom ;;
ss_cold) process=ss vdd=1.62 temp=-40 passive=high ;;
ss_hot) process=ss vdd=1.62 temp=85 passive=high ;;
ff_cold) process=ff vdd=1.98 temp=-40 passive=low ;;
ff_hot) process=ff vdd=1.98 temp=85 passive=low ;;

# crossings, run outside CI
ss_low_cold) process=ss vdd=1.62 temp=-40 passive=low ;;
ss_low_hot) process=ss vdd=1.62 temp=85 passive=low ;;
ff_high_cold) process=ff vdd=1.98 temp=-40 passive=high ;;
ff_high_hot) process=ff vdd=1.98 temp=85 passive=high ;;
ff_hot_low_supply) process=ff vdd=1.62 temp=85 passive=low ;;
ss_cold_high_supply) process=ss vdd=1.98 temp=-40 passive=high ;;
*) echo "corner.sh: no corner $corner" >&2; exit 1 ;;
esac
if [ -n "$supply" ]; then
    case $supply in
    *[!0-9.]* | .* | *. | *.*.*) echo "corner.sh: supply $supply is not a number of volts" >&2; exit 1 ;;
    esac
    vdd=$supply
fi
test -f "$kit/sky130.lib.spice" || { echo "corner.sh: no $kit/sky130.lib.spice" >&2; exit 1; }
test -f "$deck" || { echo "corner.sh: no deck $deck" >&2; exit 1; }
test -d "$root" || { echo "corner.sh: no project folder $root" >&2; exit 1; }

# the corner's section, as .param and .include lines
header=$(awk -v kit="$kit" -v process="$process" -v passive="$passive" '
BEGIN {
    while ((getline line < (kit "/sky130.lib.spice")) > 0) {
        split(line, words)
        if (words[1] == ".lib" && words[2] == process) {
            inside = 1
            found = 1
        } else if (words[1] == ".endl") {
            inside = 0
        } else if (inside && words[1] == ".param") {
            print line
        } else if (inside && words[1] == ".include") {
            path = words[2]
            if (passive != "nom") {
                sub(/res_nom/, "res_" passive, path)
                sub(/cap_nom/, "cap_" passive, path)
                sub(/res_typical__cap_typical/, "res_" passive "__cap_" passive, path)
            }
            print ".include " kit "/" path
        }
    }
    if (!found) {
        print "corner.sh: no section " process " in the kit library" > "/dev/stderr"
        exit 1
    }
}') || exit 1

if [ $signoff_deck -eq 0 ]; then
    awk -v header="$header" -v vdd="$vdd" -v temp="$temp" -v root="$root" '
    /^\.lib .*sky130\.lib\.spice/ { print header; print ".temp " temp; replaced++; next }
    /^\.param vdd=/ { print ".param vdd=" vdd; replaced++; next }
    /^\.temp / { next }
    /^\.include \.\.\// { sub(/\.\.\//, root "/"); print; next }
    { print }
    END {
        if (replaced != 2) {
            print "corner.sh: the deck needs one .lib line and one .param vdd line" > "/dev/stderr"
            exit 1
        }
    }
    ' "$deck"
    exit
fi

# signoff deck
# Names are matched in lower case, as ngspice reads them. Kit devices come
# with the section and kit cells from the cell library, so only the project's
# own subcircuits are looked up.
awk -v header="$header" -v vdd="$vdd" -v temp="$temp" -v root="$root" -v cells="$cells" '
function parse(text, file,    words, count, index_word, name) {
    gsub("\047[^\047]*\047", "0", text)
    gsub(/\{[^}]*\}/, "0", text)
    gsub(/ *= */, "=", text)
    count = split(text, words)
    if (count == 0)
        return
    words[1] = tolower(words[1])
    if (words[1] == ".control") {
        control[file] = 1
    } else if (words[1] == ".endc") {
        control[file] = 0
    } else if (control[file] || words[1] ~ /^\*/) {
        return
    } else if (words[1] == ".subckt") {
        defined[tolower(words[2])] = 1
    } else if (words[1] == ".include" || words[1] == ".inc") {
        scan(words[2])
    } else if (words[1] ~ /^x/) {
        for (index_word = count; index_word > 2 && words[index_word] ~ /=/; index_word--)
            ;
        name = tolower(words[index_word])
        if (name ~ /^[{=]/ || index_word < 3) {
            print "corner.sh: cannot read the subcircuit of " words[1] " in " file > "/dev/stderr"
            failed = 1
            return
        }
        used[name] = 1
    }
}
function scan(file,    line, logical, status) {
    if (file in scanned)
        return
    scanned[file] = 1
    logical = ""
    while ((status = getline line < file) > 0) {
        if (line ~ /^\+/) {
            logical = logical " " substr(line, 2)
        } else {
            parse(logical, file)
            logical = line
        }
    }
    if (status < 0) {
        print "corner.sh: cannot read " file > "/dev/stderr"
        failed = 1
    }
    close(file)
    parse(logical, file)
}
function defines(file, name,    line, words) {
    while ((getline line < file) > 0) {
        split(line, words)
        if (tolower(words[1]) == ".subckt" && tolower(words[2]) == name) {
            close(file)
            return 1
        }
    }
    close(file)
    return 0
}
BEGIN {
    # the deck with $ROOT replaced, its title first
    deck = ARGV[1]
    ARGV[1] = ""
    lines = 0
    while ((getline line < deck) > 0) {
        gsub(/\$ROOT/, root, line)
        text[++lines] = line
        split(line, words)
        if (lines > 1 && tolower(words[1]) == ".lib") {
            print "corner.sh: a signoff deck carries no .lib line" > "/dev/stderr"
            exit 1
        }
        if (lines > 1 && tolower(line) ~ /^\.param +vdd *=/) {
            print "corner.sh: a signoff deck takes vdd from its corner, not a .param line" > "/dev/stderr"
            exit 1
        }
    }
    close(deck)
    if (lines < 2) {
        print "corner.sh: " deck " holds no deck" > "/dev/stderr"
        exit 1
    }

    logical = ""
    for (number = 2; number <= lines; number++) {
        if (text[number] ~ /^\+/) {
            logical = logical " " substr(text[number], 2)
        } else {
            parse(logical, deck)
            logical = text[number]
        }
    }
    parse(logical, deck)

    # candidates in the order signoff supplies them: extracted layouts, library
    # cells, then spice/
    candidates = 0
    for (index_argument = 2; index_argument < ARGC; index_argument++)
        if (ARGV[index_argument] != "" && (getline probe < ARGV[index_argument]) >= 0) {
            close(ARGV[index_argument])
            candidate[++candidates] = ARGV[index_argument]
            ARGV[index_argument] = ""
        }

    includes = 0
    do {
        added = 0
        for (name in used) {
            if ((name in defined) || name ~ /^sky130_fd_pr__/)
                continue
            if (name ~ /^sky130_fd_sc_hd__/) {
                if (!(cells in scanned)) {
                    scanned[cells] = 1
                    include[++includes] = cells
                }
                defined[name] = 1
                continue
            }
            for (index_candidate = 1; index_candidate <= candidates; index_candidate++)
                if (!(candidate[index_candidate] in scanned) && defines(candidate[index_candidate], name)) {
                    include[++includes] = candidate[index_candidate]
                    scan(candidate[index_candidate])
                    added = 1
                    break
                }
            if (!(name in defined)) {
                print "corner.sh: no netlist in build/extracted, build/xschem or spice defines " name > "/dev/stderr"
                exit 1
            }
        }
    } while (added)
    if (failed)
        exit 1

    print text[1]
    print header
    print ".temp " temp
    print ".param vdd=" vdd
    for (number = 1; number <= includes; number++)
        print ".include " include[number]
    for (number = 2; number <= lines; number++)
        print text[number]
}
' "$deck" "$root"/build/extracted/*.spice "$root"/build/xschem/*.spice "$root"/spice/*.spice
