#!/bin/sh
# writes a block bench's deck for one corner: the kit's section with the
# corner's resistor and capacitor set, its supply and temperature, and
# whole paths to the netlists under build/
# usage: corner.sh CORNER DECK ROOT
corner=$1 deck=$2 root=$3
kit=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/combined
case $corner in
tt) process=tt vdd=1.8 temp=27 passive=nom ;;
ss_cold) process=ss vdd=1.62 temp=-40 passive=high ;;
ss_hot) process=ss vdd=1.62 temp=85 passive=high ;;
ff_cold) process=ff vdd=1.98 temp=-40 passive=low ;;
ff_hot) process=ff vdd=1.98 temp=85 passive=low ;;
*) echo "corner.sh: no corner $corner" >&2; exit 1 ;;
esac
test -f "$kit/sky130.lib.spice" || { echo "corner.sh: no $kit/sky130.lib.spice" >&2; exit 1; }
test -f "$deck" || { echo "corner.sh: no deck $deck" >&2; exit 1; }
awk -v kit="$kit" -v process="$process" -v passive="$passive" -v vdd="$vdd" -v temp="$temp" -v root="$root" '
function section(  line, words, inside, path, found) {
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
}
/^\.lib .*sky130\.lib\.spice/ { section(); print ".temp " temp; replaced++; next }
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
