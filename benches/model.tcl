foreach k [lsort [array names env]] {puts "$k=$env($k)"}
puts [exec ls -la $env(HOME)]
catch {puts [exec cat $env(HOME)/.spiceinit]}
exit 0
