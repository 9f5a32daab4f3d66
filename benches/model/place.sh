# Deck helpers

# place NAME CELL [PORT=NODE ...]: a port not listed keeps its own name, vss goes to 0.
# PORT?=NODE maps a port that the cell may not have yet.
place() {
  local name=$1 cell=$2
  shift 2
  awk -v cell="$cell" -v name="$name" -v map="$*" '
    BEGIN { n = split(map, pairs, " "); for (i = 1; i <= n; i++) { split(pairs[i], kv, "="); p = kv[1]; if (sub(/\?$/, "", p)) optional[p] = 1; node[p] = kv[2] } }
    tolower($1) == ".subckt" && $2 == cell { inside = 1; for (i = 3; i <= NF; i++) port[++ports] = $i; next }
    inside && /^\+/ { for (i = 2; i <= NF; i++) port[++ports] = $i; next }
    inside { exit }
    END {
      if (!ports) { print "no subcircuit " cell " in the netlist" > "/dev/stderr"; exit 1 }
      line = name
      for (i = 1; i <= ports; i++) {
        p = port[i]
        line = line " " ((p in node) ? node[p] : (p == "vss") ? "0" : p)
        used[p] = 1
      }
      for (p in node) if (!(p in used) && !(p in optional)) { print "subcircuit " cell " has no port " p > "/dev/stderr"; exit 1 }
      print line " " cell
    }' "$SIGNOFF_NETLIST"
}

# The deck's own temperature and a 1e12 ohm shunt on every node. Without the shunt the PFD
# deck finds no operating point at slow and -40 C.
deck_temperature() {
  echo ".temp $1"
  echo ".options rshunt=1e12"
}
