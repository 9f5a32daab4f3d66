# Simulation slots shared by the bench runs of a CI sign-off

slot_fds=()

# slot_take COUNT waits until COUNT slots are free at once and holds them. CI sets AMELOK_SLOTS
# and AMELOK_SLOT_DIR (lock files slot0 to slotN-1 and queue), and without AMELOK_SLOTS nothing is
# taken. A slot is an flock that the simulator inherits, so a killed run frees its slots with its
# last process. Waiters line up on the queue lock, and the one at its head holds no slot while it
# waits, so that no run waits for a slot while it holds another.
slot_take() {
  local want=$1 total dir index fd queue
  slot_fds=()
  [[ -n ${AMELOK_SLOTS:-} ]] || return 0
  total=$AMELOK_SLOTS
  dir=${AMELOK_SLOT_DIR:-}
  if ! [[ $total =~ ^[1-9][0-9]*$ ]]; then
    echo "slots: AMELOK_SLOTS is '$total', not a count" >&2
    return 1
  fi
  if [[ -z $dir || ! -d $dir ]]; then
    echo "slots: AMELOK_SLOT_DIR '$dir' is not a folder" >&2
    return 1
  fi
  (( want <= total )) || want=$total

  if ! exec {queue}>> "$dir/queue"; then
    echo "slots: cannot open $dir/queue" >&2
    return 1
  fi
  flock "$queue"
  while true; do
    for ((index = 0; index < total; index++)); do
      if [[ ! -f $dir/slot$index ]] || ! exec {fd}>> "$dir/slot$index"; then
        echo "slots: $dir/slot$index is missing or cannot be opened" >&2
        slot_give
        exec {queue}>&-
        return 1
      fi
      if flock -n "$fd"; then
        slot_fds+=("$fd")
        (( ${#slot_fds[@]} < want )) || break 2
      else
        exec {fd}>&-
      fi
    done
    slot_give
    sleep 0.5
  done
  exec {queue}>&-
}

# slot_give: releases every slot that this shell holds
slot_give() {
  local fd
  for fd in "${slot_fds[@]}"; do
    exec {fd}>&-
  done
  slot_fds=()
}
