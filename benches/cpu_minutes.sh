# CPU time of a script's child processes

# Print cpu_minutes for every child process of the calling shell
# Call it, don't pipe it: times must run in the script's own shell, since a
# subshell would report only its own children.
print_cpu_minutes() {
  local cpu_file
  cpu_file=$(mktemp)
  times > "$cpu_file"
  awk 'NR == 2 {
    split($1, u, /[ms]/); split($2, s, /[ms]/)
    printf "cpu_minutes = %.2f\n", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }' "$cpu_file"
  rm -f "$cpu_file"
}
