#!/usr/bin/env bash
# Controller cases closed around the loop model
set -euo pipefail

# Find the model and its case inputs
root=$PWD
model=$root/build/bin/lanemodel
cases=$root/tests/cases/logic
for file in "$model" "$cases/typical.params" "$cases/fast.params" "$cases/typical_hot.params"; do
  if [ ! -e "$file" ]; then
    echo "bench: $file is missing (run make first)" >&2
    exit 2
  fi
done
output=$(mktemp "${SIGNOFF_DIR:-/tmp}/logic.XXXXXX")

# Run the cases, showing each verdict as it comes
echo "bench: lanemodel logic on tests/cases/logic" >&2
if ! "$model" logic "$cases" | tee "$output" | grep --line-buffered '^case ' >&2; then
  echo "bench: the model could not run the cases" >&2
  exit 1
fi

# Print the figures, refusing a run that left one out
for name in failures cases logic_cpu_s; do
  line=$(grep -E "^$name = [0-9.eE+-]+$" "$output" || true)
  if [ -z "$line" ]; then
    echo "bench: no figure $name from the model" >&2
    exit 1
  fi
  echo "$line"
done
