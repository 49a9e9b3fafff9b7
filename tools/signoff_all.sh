#!/usr/bin/env bash
# Runs `signoff run` on each configuration in signoff/, whole, and fails if any fails.
set -u
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  signoff run "$config" || status=1
done
echo "== signoff/pending"
cat signoff/pending || status=1
exit $status
