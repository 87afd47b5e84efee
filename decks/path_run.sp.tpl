* run {{N}}: {{PATH}}
{{ALTERS}}
tran {{STEP}} {{STOP}}
{{MEASURES}}
echo "ostic path {{N}} {{VALUES}}"
destroy all
