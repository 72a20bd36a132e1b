# Sourced by .ci/run: the specification's limit on CI's duration (limits.ci_minutes_max).
# ci_seconds_left START_S MINUTES: seconds left of the limit, counted from START_S.
# ci_over_limit TOOK_S MINUTES RC: true when the run failed the limit, i.e. it took longer
# than MINUTES or its tests were stopped by the time-out (RC 124, or 137 when killed).
ci_seconds_left() {
  echo $(( ${2%.*} * 60 - ($(date +%s) - $1) ))
}

ci_over_limit() {
  [ "$1" -gt $(( ${2%.*} * 60 )) ] || [ "$3" -eq 124 ] || [ "$3" -eq 137 ]
}
